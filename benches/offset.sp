* rousha offset bench, zero differential input, one mismatch sample
* ---------------------------------------------------------------
* offset.sp  differential output offset, mean of eight held values
* ---------------------------------------------------------------
.include design/rousha.spice
.include benches/fixture.spice
.param vcm  = 1.5
.param clock_low    = 0
.param clock_top    = {vdd}
.param clock_high   = 24.5n
.param clock_period = 50n
.csparam vcmlevel = {vcm}
.csparam supply   = {vdd}

* ---------------------------------------------------------------- device, loop closed
xdut     inp inn outp outn p1n p1nb p1d p1db vcm iref clk avdd 0
+        outp outn sump sumn cmfb csp csn                  rousha_open

* ---------------------------------------------------------------- inputs at vcm, 50 ohm sources
vinp     srcp    0       {vcm}
rinp     srcp    inp     50
vinn     srcn    0       {vcm}
rinn     srcn    inn     50

.include benches/trim.control

.control
set num_threads=1

* held values at the falling edges of p1n 3 to 6
* The first two hold phases are skipped, because their held values sit up
* to 45 uV below the later ones while the common mode leaves the trim.
* Four values read each sample's mean of edges 3 to 10 within 5.1 uV
* (design notes, section 7.11).
save p1n outp outn

* Loosened for this transient alone. Against 1e-4 it moves each sample's
* offset by less than 3 uV, where 1e-3 moves it by up to 10 uV.
option reltol=3e-4
tran 0.05n 290n 0 0.5n
let level = supply/2
let total = 0
let edge  = 3
while edge < 7

  * A failed measure keeps its old value, and a failed let keeps the last
  * sample's, so each sample is preset outside its range and checked.
  let held_at    = 0
  let held_plus  = -1
  let held_minus = -1
  meas tran held_at when v(p1n)=$&level fall=$&edge
  meas tran held_plus find v(outp) at=held_at
  meas tran held_minus find v(outn) at=held_at
  if held_at = 0 | held_plus = -1 | held_minus = -1
    echo "Error: offset, no held value at falling edge $&edge of p1n"
    quit 1
  end
  let held_v = held_plus - held_minus
  let total = total + held_v
  let edge = edge + 1
end
let vos_mv = 1000*total/4
echo "vos_mv = $&vos_mv"
.endc
.end
