* step: buffer in unity gain, small step at REFIN, ringing of the inner loops
.param vdd=1.8 cload=4.7n esr=5m iload=0

.include ip/beta_ref.spice
.include ip/bias_gen.spice
.include ip/ota.spice

* supply, reference stepping 1 mV at 1 us with a 10 ns edge
* 1 mV keeps the pair and the output stage linear at 100 nF, so the step reads the loop's damping.
vdd vdd 0 {vdd}
vref_src refsrc 0 pwl(0 0.9 1u 0.9 1.01u 0.901)
rsrc refsrc inp 10k

* bias chain, enabled
xbeta vdd 0 vdd iref beta_ref
xbias vdd 0 vdd iref vb1 vb2 vb3 vb4 iosc bias_gen

* buffer in unity gain with its load, and a DC load current drawn out of VREF
xota vdd 0 vdd vdd vb1 vb2 vb3 vb4 inp out out ota
resr out load {esr}
cload load 0 {cload}
iload out 0 dc {iload}

.include benches/balanced_op.spice

.control
set wr_singlescale
set wr_vecnames
save v(out) v(refsrc)
* The slowest load settles within 1 uV by 10 us after the step, which leaves 6 us for the
* ripple. A 5 ns step holds 18 points in a period of the 7 to 11 MHz inner-loop oscillation.
tran 5n 18u 0 5n
wrdata step.dat v(out) v(refsrc)
.endc
.end
