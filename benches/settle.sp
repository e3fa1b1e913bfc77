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
save p1n p1nb p1d p1db outp outn topp botp topn botn
tran 0.05n 360n 0 0.1n
let level = supply/2
let edge  = hold_edge
meas tran normal_at when v(p1n)=$&level fall=$&edge
meas tran normal_plus find v(outp) at=normal_at
meas tran normal_minus find v(outn) at=normal_at
let normal_v = normal_plus - normal_minus
set normal = "$&normal_v"

* The next stage's kept charge is read halfway between the end of the
* p1n edge and the start of the p1d edge, before the input switches add
* their own charge to the capacitors.
let kept_low   = 0.1*supply
let kept_high  = 0.9*supply
let kept_from  = normal_at - 0.25n
meas tran sampled_n   when v(p1n)=$&kept_low   fall=1 from=$&kept_from
meas tran sampled_nb  when v(p1nb)=$&kept_high rise=1 from=$&kept_from
meas tran released_d  when v(p1d)=$&kept_high  fall=1 from=$&kept_from
meas tran released_db when v(p1db)=$&kept_low  rise=1 from=$&kept_from
let sampled  = sampled_n
if sampled_nb > sampled
  let sampled = sampled_nb
end
let released = released_d
if released_db < released
  let released = released_db
end
let kept_window_ps = 1e12*(released - sampled)
let kept_at = (sampled + released)/2
meas tran kept_top_plus find v(topp) at=kept_at
meas tran kept_bottom_plus find v(botp) at=kept_at
meas tran kept_top_minus find v(topn) at=kept_at
meas tran kept_bottom_minus find v(botn) at=kept_at
let kept_v = (kept_bottom_plus - kept_top_plus) - (kept_bottom_minus - kept_top_minus)
set kept = "$&kept_v"
set window = "$&kept_window_ps"

* tenfold hold, same input timing relative to the clock
* The trimmed tie is set again, because reset rebuilds the circuit. The
* operating point does not depend on the clock timing, so it still holds.
alterparam clock_high = 249.5n
alterparam clock_period = 275n
reset
alter @vtie[dc] = $tie
save p1n p1nb p1d p1db outp outn topp botp topn botn
* The long hold needs no 0.1 ns step cap, only its end value.
tran 0.05n 2.2u 0 0.5n
let level = supply/2
let edge  = hold_edge
meas tran settled_at when v(p1n)=$&level fall=$&edge
meas tran settled_plus find v(outp) at=settled_at
meas tran settled_minus find v(outn) at=settled_at
let settled_v = settled_plus - settled_minus

let kept_low   = 0.1*supply
let kept_high  = 0.9*supply
let kept_from  = settled_at - 0.25n
meas tran sampled_n   when v(p1n)=$&kept_low   fall=1 from=$&kept_from
meas tran sampled_nb  when v(p1nb)=$&kept_high rise=1 from=$&kept_from
meas tran released_d  when v(p1d)=$&kept_high  fall=1 from=$&kept_from
meas tran released_db when v(p1db)=$&kept_low  rise=1 from=$&kept_from
let sampled  = sampled_n
if sampled_nb > sampled
  let sampled = sampled_nb
end
let released = released_d
if released_db < released
  let released = released_db
end
let settled_window_ps = 1e12*(released - sampled)
let kept_at = (sampled + released)/2
meas tran kept_top_plus find v(topp) at=kept_at
meas tran kept_bottom_plus find v(botp) at=kept_at
meas tran kept_top_minus find v(topn) at=kept_at
meas tran kept_bottom_minus find v(botn) at=kept_at
let settled_kept_v = (kept_bottom_plus - kept_top_plus) - (kept_bottom_minus - kept_top_minus)

* figures of the kept charge, the SHA output at the p1n edge beside them
let held_v = $kept
let held_out_v = $normal
let settled_diff_v = settled_kept_v
let settled_out_v = settled_v
let error_pct_fs = 100*abs(held_v - settled_kept_v)/2
let out_error_pct_fs = 100*abs(held_out_v - settled_v)/2
let kept_error_mv = 1000*abs(held_v - held_out_v)
let kept_window_ps = $window
if kept_window_ps > settled_window_ps
  let kept_window_ps = settled_window_ps
end

* An empty window leaves no instant at which the kept charge stands
* alone, so the run gives figures that fail their rows.
if kept_window_ps <= 0
  echo "settle: the input switches open before the sampling switches"
  let error_pct_fs = 100
  let kept_error_mv = 1000
end
echo "held_v = $&held_v"
echo "held_out_v = $&held_out_v"
echo "settled_diff_v = $&settled_diff_v"
echo "settled_out_v = $&settled_out_v"
echo "error_pct_fs = $&error_pct_fs"
echo "out_error_pct_fs = $&out_error_pct_fs"
echo "kept_error_mv = $&kept_error_mv"
echo "kept_window_ps = $&kept_window_ps"
.endc
.end
