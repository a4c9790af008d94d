* psrr: supply rejection from VDD to VREF, macro holding in the run step
.param vdd=1.8 cload=4.7n esr=5m

.include ip/beta_ref.spice
.include ip/bias_gen.spice
.include ip/wake_osc.spice
.include ip/sampler.spice
.include ip/ota.spice
.include ip/th_analog.spice
.include benches/run_enables.spice

* supply with the ripple source in series, reference through its source impedance
vdd vdd_dc 0 {vdd}
vripple vdd vdd_dc dc 0 ac 1
vref_src refsrc 0 0.9
rsrc refsrc refin 10k

* switch open, as between refreshes
vsmp smp_in 0 0

xdut vdd 0 refin vref en_bias osc_en en_ota smp en_out wclk th_analog

* decoupling load with its ESR
resr vref load {esr}
cload load 0 {cload}

* Refresh stand-in. Every refresh restores VHOLD, which a small-signal analysis cannot show,
* and with no path the operating point leaves VHOLD where gmin puts it. 1 Gohm with Ch puts the
* corner at 32 Hz, so from 1 kHz up VHOLD holds as it does between refreshes. gmin is lowered so
* that the junction leakage, not gmin, loads VHOLD. For the refreshed case the control section
* lowers it to 1 kohm, about the switch's own resistance.
* ngspice names the flattened node xdut.vhold, so the resistor reaches it from here.
rrefresh refin xdut.vhold 1g
.option gmin=1e-14

.nodeset v(vref)=0.9 v(xdut.vhold)=0.9 v(xdut.xota.v1)=0.72 v(xdut.xota.d1)=0.72 v(xdut.xota.v2)=0.6 v(xdut.xota.v3)={vdd-0.55} v(xdut.xota.v4)=0.55

.control
set wr_singlescale
set wr_vecnames

* operating point, balanced or stop
op
if abs(v(vref) - v(refsrc)) gt 0.02 or v(xdut.xota.v2) lt 0.25 or v(xdut.xota.v2) gt v(vdd) - 0.4 or v(xdut.xota.v3) lt 0.1 or v(xdut.xota.v3) gt v(vdd) - 0.1 or v(xdut.xota.v4) lt 0.1 or v(xdut.xota.v4) gt v(vdd) - 0.1
  echo Error: no operating point with the buffer balanced
  quit 1
end

* gain from the ripple source to VREF and to the hold node, holding
ac dec 20 1 100meg
let hold_db = vdb(vref)
let vhold_db = vdb(xdut.vhold)

* Start every measure at a value that none gives, because a measure that finds no event keeps
* the vector it had. The deck stops where one is left. The sweep's 1 kHz and 100 MHz points lie
* a rounding error off 1k and 100meg, so the window of the largest gain reaches past each.
let unmeasured = -1e30
foreach name gain_1k gain_100k gain_1m gain_peak
  let $name = unmeasured
end
meas ac gain_1k find vdb(vref) at=1k
meas ac gain_100k find vdb(vref) at=100k
meas ac gain_1m find vdb(vref) at=1meg
meas ac gain_peak max vdb(vref) from=999 to=101meg
foreach name gain_1k gain_100k gain_1m gain_peak
  if $name eq unmeasured
    echo Error: measure $name found no event
    quit 1
  end
end
set holding = $curplot

* the same with VHOLD refreshed, for the figure at 1 Hz
alter rrefresh = 1k
ac dec 20 1 100meg
let refreshed_db = vdb(vref)
let unmeasured = -1e30
let gain_low = unmeasured
meas ac gain_low find vdb(vref) at=1
if gain_low eq unmeasured
  echo Error: measure gain_low found no event
  quit 1
end
let hold_db = {$holding}.hold_db
let vhold_db = {$holding}.vhold_db
wrdata psrr.dat hold_db vhold_db refreshed_db

let psrr_dc_db = -gain_low
let psrr_1k_db = -{$holding}.gain_1k
let psrr_100k_db = -{$holding}.gain_100k
let psrr_1m_db = -{$holding}.gain_1m
let psrr_least_db = -{$holding}.gain_peak
print psrr_dc_db psrr_1k_db psrr_100k_db psrr_1m_db psrr_least_db
.endc
.end
