import pytest

from measure.runs import pick, printed, printed_samples, run_folders, spice_number


@pytest.mark.parametrize("text, value", [("4.7n", 4.7e-9), ("1u", 1e-6), ("5m", 5e-3), ("50M", 50e-3),
                                         ("2meg", 2e6), ("100", 100.0), ("1e-9", 1e-9), ("1.5E3k", 1.5e6)])
def test_spice_numbers(text, value):
    print(f"reading {text}")
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "n", "4.7x", "1uF", "one"])
def test_garbled_spice_number_fails(text):
    print(f"reading {text!r}")
    with pytest.raises(ValueError):
        spice_number(text)


def make_runs(tmp_path, names):
    for name in names:
        (tmp_path / "loop" / name).mkdir(parents=True)
    return str(tmp_path)


def test_run_folders_by_corner_and_load(tmp_path):
    print("three run folders of a load sweep and one mismatch folder")
    spec = make_runs(tmp_path, ["tt_cload_4.7n_esr_5m", "fast_cload_100n_esr_5m", "tt_cload_1u_esr_5m", "tt_sample_3"])
    found = run_folders(spec, "loop")
    assert sorted(run.corner for run in found) == ["fast", "tt", "tt"]
    assert sorted(run.parameters["cload"] for run in found) == pytest.approx([4.7e-9, 100e-9, 1e-6], rel=1e-12)
    assert all(run.parameters["esr"] == 5e-3 for run in found)
    assert pick(found, "tt", cload=1e-6).folder.endswith("tt_cload_1u_esr_5m")
    assert pick(found, "fast", cload=100e-9, esr=5e-3).folder.endswith("fast_cload_100n_esr_5m")


@pytest.mark.parametrize("corner, load", [("slow", 4.7e-9), ("tt", 10e-9)])
def test_pick_of_a_missing_run_fails(tmp_path, corner, load):
    print(f"picking {corner} at {load:g} F from a sweep without it")
    found = run_folders(make_runs(tmp_path, ["tt_cload_4.7n_esr_5m"]), "loop")
    with pytest.raises(SystemExit, match="not one"):
        pick(found, corner, cload=load)


def test_run_folder_of_a_plain_corner(tmp_path):
    print("a run folder named by its corner alone")
    assert [(run.corner, run.parameters) for run in run_folders(make_runs(tmp_path, ["slow"]), "loop")] == [("slow", {})]


def test_missing_bench_folder_fails(tmp_path):
    print("a spec folder without the bench")
    with pytest.raises(SystemExit, match="no run folder"):
        run_folders(str(tmp_path), "loop")


def test_garbled_folder_value_fails(tmp_path):
    print("a run folder whose load is not a number")
    with pytest.raises(SystemExit, match="not a SPICE number"):
        run_folders(make_runs(tmp_path, ["tt_cload_big_esr_5m"]), "loop")


def write_log(folder, text, name="run.log"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    return str(folder)


def test_printed_takes_the_last_value_from_either_log(tmp_path):
    print("a figure printed by the deck and by the post script")
    folder = write_log(tmp_path / "run", "pm_deg = 1.0\nnoise = 2\n")
    write_log(tmp_path / "run", "pm_deg = 6.25e+01\n", "post.log")
    assert printed(folder, "pm_deg") == 62.5
    assert printed(folder, "noise") == 2.0


@pytest.mark.parametrize("text", ["", "vos_mv = \n", "vos_mv = fast\n", "vos_mv = nan\n", "vos_mvx = 1\n"])
def test_printed_fails_without_a_number(tmp_path, text):
    print(f"a log holding {text!r}")
    folder = write_log(tmp_path / "run", text)
    with pytest.raises(SystemExit):
        printed(folder, "vos_mv")


def test_printed_samples_in_sample_order(tmp_path):
    print("offsets of three samples at tt, one at slow")
    for sample, value in ((10, -1.5), (2, 0.25), (1, 3.0)):
        write_log(tmp_path / "offset" / f"tt_sample_{sample}", f"vos_mv = {value}\n")
    write_log(tmp_path / "offset" / "slow_sample_1", "vos_mv = 9\n")
    assert printed_samples(str(tmp_path), "offset", "tt", "vos_mv") == {1: 3.0, 2: 0.25, 10: -1.5}


def test_printed_samples_of_a_missing_corner_fails(tmp_path):
    print("asking for the fast samples where only tt ran")
    write_log(tmp_path / "offset" / "tt_sample_1", "vos_mv = 1\n")
    with pytest.raises(SystemExit, match="no mismatch run"):
        printed_samples(str(tmp_path), "offset", "fast", "vos_mv")
