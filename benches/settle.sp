* rousha settle bench, full-scale step against a tenfold hold
* ---------------------------------------------------------------
* settle.sp  held value after a -1 V to +1 V differential step
* ---------------------------------------------------------------
.include design/rousha.spice
.include benches/fixture.spice
.param vcm  = 1.5
.param side = 0.5
.param clock_low    = 0
.param clock_top    = {vdd}
.param clock_high   = 24.5n
.param clock_period = 50n
.param tie  = 1.0
.param steps_before = 6
.param step_at = {(steps_before - 1)*clock_period + clock_high + 1n}
.csparam vcmlevel = {vcm}
.csparam supply   = {vdd}
.csparam hold_edge = {steps_before + 1}

* ---------------------------------------------------------------- device, loop closed
xdut     inp inn outp outn p1n p1nb p1d p1db vcm iref clk avdd 0
+        outp outn sump sumn cmfb csp csn                  rousha_open

* ---------------------------------------------------------------- inputs, 50 ohm sources
* The step starts the sampling phase of the measured sample.
vinp     srcp    0       pwl(0 {vcm - side} {step_at} {vcm - side} {step_at + 0.5n} {vcm + side})
rinp     srcp    inp     50
vinn     srcn    0       pwl(0 {vcm + side} {step_at} {vcm + side} {step_at + 0.5n} {vcm - side})
rinn     srcn    inn     50

.include benches/trim.control

.control
set num_threads=1

* normal hold
save p1n outp outn topp botp topn botn
tran 0.05n 360n 0 0.1n
let level = supply/2
let edge  = hold_edge
meas tran normal_at when v(p1n)=$&level fall=$&edge
meas tran normal_plus find v(outp) at=normal_at
meas tran normal_minus find v(outn) at=normal_at
let normal_v = normal_plus - normal_minus
let kept_at = normal_at + 2n
meas tran kept_top_plus find v(topp) at=kept_at
meas tran kept_bottom_plus find v(botp) at=kept_at
meas tran kept_top_minus find v(topn) at=kept_at
meas tran kept_bottom_minus find v(botn) at=kept_at
let kept_v = (kept_bottom_plus - kept_top_plus) - (kept_bottom_minus - kept_top_minus)
let kept_error_mv = 1000*abs(kept_v - normal_v)
set normal = "$&normal_v"
set kept = "$&kept_error_mv"

* tenfold hold, same input timing relative to the clock
* The trimmed tie is set again, because reset rebuilds the circuit. The
* operating point does not depend on the clock timing, so it still holds.
alterparam clock_high = 249.5n
alterparam clock_period = 275n
reset
alter @vtie[dc] = $tie
save p1n outp outn
* The long hold needs no 0.1 ns step cap, only its end value.
tran 0.05n 2.2u 0 0.5n
let level = supply/2
let edge  = hold_edge
meas tran settled_at when v(p1n)=$&level fall=$&edge
meas tran settled_plus find v(outp) at=settled_at
meas tran settled_minus find v(outn) at=settled_at
let settled_v = settled_plus - settled_minus

let held_v = $normal
let settled_diff_v = settled_v
let error_pct_fs = 100*abs(held_v - settled_v)/2
let kept_error_mv = $kept
echo "held_v = $&held_v"
echo "settled_diff_v = $&settled_diff_v"
echo "error_pct_fs = $&error_pct_fs"
echo "kept_error_mv = $&kept_error_mv"
.endc
.end
