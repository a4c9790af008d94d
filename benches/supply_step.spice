* supply_step: VDD step of 100 mV and back while the macro holds in the run step
.param vdd=1.8 cload=4.7n esr=5m

* The step goes toward the middle of the supply range, so it stays inside 1.62 to 1.98 V
* at every corner: down from 1.8 and 1.98 V, up from 1.62 V.
.param step = {vdd < 1.7 ? 0.1 : -0.1}

.include ip/beta_ref.spice
.include ip/bias_gen.spice
.include ip/wake_osc.spice
.include ip/sampler.spice
.include ip/ota.spice
.include ip/th_analog.spice
.include benches/run_enables.spice

* supply stepping at 30 us and back at 50 us with 10 ns edges, reference through its source impedance
vdd vdd 0 pwl(0 {vdd} 30u {vdd} 30.01u {vdd + step} 50u {vdd + step} 50.01u {vdd})
vref_src refsrc 0 0.9
rsrc refsrc refin 10k

* one refresh from 1 to 3 us, then hold
vsmp smp_in 0 pwl(0 0 1u 0 1.01u {vdd} 3u {vdd} 3.01u 0)

xdut vdd 0 refin vref en_bias osc_en en_ota smp en_out wclk th_analog

* decoupling load with its ESR; VREF and the hold node start at the reference
resr vref load {esr}
cload load 0 {cload}
.ic v(load)=0.9 v(vref)=0.9 v(xdut.vhold)=0.9
.nodeset v(xdut.xota.v1)=0.72 v(xdut.xota.d1)=0.72 v(xdut.xota.v2)=0.6 v(xdut.xota.v3)={vdd-0.55} v(xdut.xota.v4)=0.55

.control
set wr_singlescale
set wr_vecnames
save v(vdd) v(smp) v(vref) v(xdut.vhold)
tran 5n 90u 0 20n
wrdata supply_step.dat v(vdd) v(smp) v(vref) v(xdut.vhold)

* Start every measure at a value that none gives, because a measure that finds no event keeps
* the vector it had. The deck stops where one is left.
let unmeasured = -1e30
foreach name hold_early hold_before hold_during hold_after vref_before vref_high vref_low first_worst first_end second_worst second_end
  let $name = unmeasured
end

* settled levels before the step, while it lasts and after the supply is back
meas tran hold_early avg v(xdut.vhold) from=15u to=20u
meas tran hold_before avg v(xdut.vhold) from=25u to=30u
meas tran hold_during avg v(xdut.vhold) from=45u to=50u
meas tran hold_after avg v(xdut.vhold) from=80u to=90u
meas tran vref_before avg v(vref) from=25u to=30u
meas tran vref_high max v(vref) from=30u to=90u
meas tran vref_low min v(vref) from=30u to=90u

* largest deviation of VREF from its level before the step after each edge, and where it ends
let deviation = abs(v(vref) - vref_before)
meas tran first_worst max deviation from=30u to=50u
meas tran first_end find deviation at=50u
meas tran second_worst max deviation from=50u to=90u
meas tran second_end find deviation at=90u

foreach name hold_early hold_before hold_during hold_after vref_before vref_high vref_low first_worst first_end second_worst second_end
  if $name eq unmeasured
    echo Error: measure $name found no event
    quit 1
  end
end

* Take the hold droop out of the VHOLD shifts. Its rate is read over the 10 us before the step,
* because at fast it is near 2 mV/ms and would be 0.1 mV of the shift after the step.
let droop = (hold_before - hold_early)/10u
let hold_step_mv = 1e3*(hold_during - hold_before - droop*20u)
let hold_shift_mv = 1e3*(hold_after - hold_before - droop*57.5u)
let peak_mv = 1e3*max(vref_high - vref_before, vref_before - vref_low)
let droop_mv_per_ms = droop

* Time from each edge to the last exit of VREF from 0.5 mV about its level before the step. It is
* 0 where VREF never leaves, and the whole span where VREF is still outside at its end, because
* the last crossing would then be the exit, not the return.
let recover_first_us = 0
if first_end gt 0.5m
  let recover_first_us = 20
else
  if first_worst gt 0.5m
    let first_last = unmeasured
    meas tran first_last when deviation=0.5m cross=last from=30u to=50u
    if first_last eq unmeasured
      echo Error: measure first_last found no event
      quit 1
    end
    let recover_first_us = 1e6*(first_last - 30u)
  end
end
let recover_second_us = 0
if second_end gt 0.5m
  let recover_second_us = 40
else
  if second_worst gt 0.5m
    let second_last = unmeasured
    meas tran second_last when deviation=0.5m cross=last from=50u to=90u
    if second_last eq unmeasured
      echo Error: measure second_last found no event
      quit 1
    end
    let recover_second_us = 1e6*(second_last - 50u)
  end
end
print peak_mv recover_first_us recover_second_us hold_step_mv hold_shift_mv droop_mv_per_ms
.endc
.end
