import os
import subprocess
import sys

import numpy as np
import pytest

from measure import model
from measure.tests.runner import ROOT


def large_step(slew_rate=0.08e6, rate=2 * np.pi * 250e3, delay=40e-9, step=0.1, edge=2e-6, end=10e-6):
    """VREF of a slew-limited first-order loop, enabled at edge, on a 1 ns grid."""
    time = np.arange(0, end, 1e-9)
    knee = slew_rate / rate
    since = np.clip(time - edge - delay, 0, None)
    handover = (abs(step) - knee) / slew_rate
    error = np.where(since < handover, abs(step) - slew_rate * since, knee * np.exp(-rate * (since - handover)))
    vout = 0.9 - np.sign(step) * error
    enable = np.where(time >= edge, 1.8, 0.0)
    return time, vout, enable


def wake_record(settle=8e-6, error=-50e-6, kick=-0.12e-3, end=130e-6):
    """A wake record: release at 1 us, VREF settling exponentially, a dip at the 30 us refresh."""
    time = np.arange(0, end, 5e-9)
    pd = np.where(time < 1e-6, 1.8, 0.0)
    sclk = np.where((time >= 30e-6) & (time < 32e-6), 1.8, 0.0)
    smp = np.where(((time >= 3e-6) & (time < 9e-6)) | (sclk > 0), 1.8, 0.0)
    tau = (settle - 2e-6) / np.log(100e-3 / 0.5e-3)
    vref = 0.9 + error - 100e-3 * np.exp(-np.clip(time - 3e-6, 0, None) / tau)
    vref += np.where(time >= 30e-6, kick * np.exp(-np.clip(time - 30e-6, 0, None) / 0.3e-6), 0.0)
    refsrc = np.full_like(time, 0.9)
    return time, pd, sclk, smp, vref, refsrc


def test_read_values():
    text = "No. of Data Rows : 1\ntau_ns              =  5.83760e+01\nkick_mv = -1.8498 at= 1e-06\n"
    print("reading two measures from an ngspice log")
    assert model.read_values(text, ["tau_ns", "kick_mv"]) == {"tau_ns": pytest.approx(58.376), "kick_mv": pytest.approx(-1.8498)}


@pytest.mark.parametrize("text", ["tau_ns = 58.3\n", "tau_ns = 58.3\nkick_mv = nan\n", "tau_ns = 58.3\nkick_mv = abc\n",
                                  "tau_ns = 58.3\nError: measure  kick_mv  : failed\nkick_mv = -1.0\n"])
def test_read_values_missing_or_failed(text):
    print(f"an ngspice log without a usable kick_mv: {text!r}")
    with pytest.raises(ValueError):
        model.read_values(text, ["tau_ns", "kick_mv"])


@pytest.mark.parametrize("rate", [-0.5, 1.7])
def test_slope_signed(rate):
    print(f"a ramp of {rate:+} mV/ms with a transient before 10 us")
    time = np.linspace(0, 50e-6, 2001)
    values = 0.9 + rate * time + 3e-3 * np.exp(-time / 1e-6)
    assert model.slope(time, values) == pytest.approx(rate, rel=1e-3)
    found = model.droop(time, values, 0.9 - 2 * rate * time)
    assert found["pd_vref_mv_per_ms"] == pytest.approx(rate, rel=1e-3)
    assert found["pd_vhold_mv_per_ms"] == pytest.approx(-2 * rate, rel=1e-3)


def test_slope_short_record():
    print("a record that stops at 30 us cannot give the 10 to 50 us slope")
    time = np.linspace(0, 30e-6, 101)
    with pytest.raises(ValueError):
        model.slope(time, 0.9 + time)


@pytest.mark.parametrize("step", [0.1, -0.1])
@pytest.mark.parametrize("slew_rate,settle_khz", [(0.08e6, 250.0), (0.16e6, 400.0)])
def test_slew_fit(step, slew_rate, settle_khz):
    print(f"a {step * 1e3:+.0f} mV step at {slew_rate / 1e6:g} V/us and {settle_khz:g} kHz, 40 ns late")
    found = model.slew(*large_step(slew_rate, 2 * np.pi * settle_khz * 1e3, 40e-9, step))
    assert found["slew_v_per_us"] == pytest.approx(slew_rate / 1e6, rel=0.03)
    assert found["settle_khz"] == pytest.approx(settle_khz, rel=0.03)
    assert found["output_delay_ns"] == pytest.approx(40 + 2e-3 / (slew_rate * 1e-9), abs=3)


def test_slew_without_step():
    print("an enable that moves the output by 1 mV is no slew")
    time, vout, enable = large_step()
    vout = 0.9 + 0.01 * (vout - 0.9)
    with pytest.raises(ValueError):
        model.slew(time, vout, enable)
    print("an enable that never rises")
    with pytest.raises(ValueError):
        model.slew(time, vout, np.zeros_like(time))


def test_slew_not_settled():
    print("a record that ends before the output is within 0.5% of its step")
    with pytest.raises(ValueError):
        model.slew(*large_step(rate=2 * np.pi * 20e3, end=4e-6))


@pytest.mark.parametrize("error", [-50e-6, 80e-6])
def test_wake_figures(error):
    print(f"a wake record settling at 8 us with a systematic error of {error * 1e6:+.0f} uV")
    found = model.wake_figures(*wake_record(error=error))
    assert found["settle_us"] == pytest.approx(8.0, abs=0.1)
    assert found["vref_error_mv"] == pytest.approx(error * 1e3, abs=3e-3)
    assert found["refresh_step_mv"] == pytest.approx(0.12, abs=0.01)


def test_compare_both_orders():
    fast = {"settle_us": 9.0, "refresh_step_mv": 0.10, "vref_error_mv": -0.05}
    slow = {"settle_us": 10.0, "refresh_step_mv": 0.13, "vref_error_mv": 0.02}
    print("the model faster and lower than the transistors, then the other way round")
    one = model.compare(fast, slow)
    other = model.compare(slow, fast)
    assert one["wake_error_pct"] == pytest.approx(10.0)
    assert other["wake_error_pct"] == pytest.approx(100 / 9)
    for found in (one, other):
        assert found["refresh_step_difference_mv"] == pytest.approx(0.03)
        assert found["vref_error_difference_mv"] == pytest.approx(0.07)


def test_compare_no_settle_time():
    print("transistors that settle at 0 us give no relative error")
    with pytest.raises(ValueError):
        model.compare({"settle_us": 9.0, "refresh_step_mv": 0.1, "vref_error_mv": 0.0},
                      {"settle_us": 0.0, "refresh_step_mv": 0.1, "vref_error_mv": 0.0})


def test_bench_outside_signoff():
    print("the model bench run without signoff's settings")
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    run = subprocess.run([sys.executable, "-m", "model.bench"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert " = " not in run.stdout
