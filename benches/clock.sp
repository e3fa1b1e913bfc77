rousha clock generator testbench
* ---------------------------------------------------------------
* clock.sp  testbench for the non-overlapping clock generator
* ---------------------------------------------------------------

.include design/rousha.spice
.include benches/fixture.spice
.param vcm  = 1.5
.param clock_low    = 0
.param clock_top    = {vdd}
.param clock_high   = 24.5n
.param clock_period = 50n
.csparam vmid = {vdd/2}
.csparam period = {clock_period}
.csparam vcmlevel = {vcm}

* The clock generator drives its real loads: the switches of the whole
* circuit and the next-stage switches on p1n, p1nb, p1d and p1db, each
* with the wire load of the top level.
xdut     inp inn outp outn p1n p1nb p1d p1db vcm iref clk avdd 0
+        outp outn sump sumn cmfb csp csn                  rousha_open

* inputs at vcm, 50 ohm sources
vinp     srcp    0       {vcm}
rinp     srcp    inp     50
vinn     srcn    0       {vcm}
rinn     srcn    inn     50

.include benches/trim.control

.control
set num_threads=1
* The edges are resolved by the truncation-error control, so the 100 ps
* cap only limits the flat parts (design notes, section 7.4).
save xdut.xclkgen.s3 xdut.xclkgen.s4 xdut.p2e xdut.p2eb xdut.p2 xdut.p2b
save p1n p1nb xdut.p1 xdut.p1b p1d p1db
tran 5p 110n 0 100p

* edge times
* Every time is preset to zero first, because a failed measurement keeps
* the old value. A zero left over marks the run as failed below. Edges
* are taken from 60 ns on, the second period. From the trimmed operating
* point every skew has settled to within 0.2 ps by then. The last edge,
* the p1 rise, comes as late as 105.1 ns at ss_3v0_85.
let t_s3_rise    = 0
meas tran t_s3_rise    when v(xdut.xclkgen.s3)=vmid rise=1 from=60n
let t_s4_fall    = 0
meas tran t_s4_fall    when v(xdut.xclkgen.s4)=vmid fall=1 from=60n
let t_s3_fall    = 0
meas tran t_s3_fall    when v(xdut.xclkgen.s3)=vmid fall=1 from=60n
let t_s4_rise    = 0
meas tran t_s4_rise    when v(xdut.xclkgen.s4)=vmid rise=1 from=60n
let t_p2e_rise   = 0
meas tran t_p2e_rise   when v(xdut.p2e)=vmid rise=1 from=60n
let t_p2e_fall   = 0
meas tran t_p2e_fall   when v(xdut.p2e)=vmid fall=1 from=60n
let t_p2eb_rise  = 0
meas tran t_p2eb_rise  when v(xdut.p2eb)=vmid rise=1 from=60n
let t_p2eb_fall  = 0
meas tran t_p2eb_fall  when v(xdut.p2eb)=vmid fall=1 from=60n
let t_p2_rise    = 0
meas tran t_p2_rise    when v(xdut.p2)=vmid rise=1 from=60n
let t_p2_fall    = 0
meas tran t_p2_fall    when v(xdut.p2)=vmid fall=1 from=60n
let t_p2b_rise   = 0
meas tran t_p2b_rise   when v(xdut.p2b)=vmid rise=1 from=60n
let t_p2b_fall   = 0
meas tran t_p2b_fall   when v(xdut.p2b)=vmid fall=1 from=60n
let t_p1n_rise   = 0
meas tran t_p1n_rise   when v(p1n)=vmid rise=1 from=60n
let t_p1n_fall   = 0
meas tran t_p1n_fall   when v(p1n)=vmid fall=1 from=60n
let t_p1nb_rise  = 0
meas tran t_p1nb_rise  when v(p1nb)=vmid rise=1 from=60n
let t_p1nb_fall  = 0
meas tran t_p1nb_fall  when v(p1nb)=vmid fall=1 from=60n
let t_p1_rise    = 0
meas tran t_p1_rise    when v(xdut.p1)=vmid rise=1 from=60n
let t_p1_fall    = 0
meas tran t_p1_fall    when v(xdut.p1)=vmid fall=1 from=60n
let t_p1b_rise   = 0
meas tran t_p1b_rise   when v(xdut.p1b)=vmid rise=1 from=60n
let t_p1b_fall   = 0
meas tran t_p1b_fall   when v(xdut.p1b)=vmid fall=1 from=60n
let t_p1d_rise   = 0
meas tran t_p1d_rise   when v(p1d)=vmid rise=1 from=60n
let t_p1d_fall   = 0
meas tran t_p1d_fall   when v(p1d)=vmid fall=1 from=60n
let t_p1db_rise  = 0
meas tran t_p1db_rise  when v(p1db)=vmid rise=1 from=60n
let t_p1db_fall  = 0
meas tran t_p1db_fall  when v(p1db)=vmid fall=1 from=60n

* validity
let valid = t_s3_rise gt 60n
let valid = valid and (t_s4_fall gt 60n)
let valid = valid and (t_s3_fall gt 60n)
let valid = valid and (t_s4_rise gt 60n)
let valid = valid and (t_p2e_rise gt 60n)
let valid = valid and (t_p2e_fall gt 60n)
let valid = valid and (t_p2eb_rise gt 60n)
let valid = valid and (t_p2eb_fall gt 60n)
let valid = valid and (t_p2_rise gt 60n)
let valid = valid and (t_p2_fall gt 60n)
let valid = valid and (t_p2b_rise gt 60n)
let valid = valid and (t_p2b_fall gt 60n)
let valid = valid and (t_p1n_rise gt 60n)
let valid = valid and (t_p1n_fall gt 60n)
let valid = valid and (t_p1nb_rise gt 60n)
let valid = valid and (t_p1nb_fall gt 60n)
let valid = valid and (t_p1_rise gt 60n)
let valid = valid and (t_p1_fall gt 60n)
let valid = valid and (t_p1b_rise gt 60n)
let valid = valid and (t_p1b_fall gt 60n)
let valid = valid and (t_p1d_rise gt 60n)
let valid = valid and (t_p1d_fall gt 60n)
let valid = valid and (t_p1db_rise gt 60n)
let valid = valid and (t_p1db_fall gt 60n)

* figures
let gate_delay_ps      = 1e12 * (t_s4_fall - t_s3_rise + t_s4_rise - t_s3_fall) / 2
let p2e_advance_ns     = 1e9 * (t_p2_fall - t_p2e_fall)
let p2e_advance_gates  = 1e3 * p2e_advance_ns / gate_delay_ps
let p1n_advance_ns     = 1e9 * (t_p1_fall - t_p1n_fall)
let p1n_advance_gates  = 1e3 * p1n_advance_ns / gate_delay_ps
let p1d_advance_ns     = 1e9 * (t_p1d_fall - t_p1n_fall)
let p1d_advance_gates  = 1e3 * p1d_advance_ns / gate_delay_ps
let skew_p2_ps         = 1e12 * max(abs(t_p2_rise - t_p2b_fall), abs(t_p2_fall - t_p2b_rise))
let skew_p1_ps         = 1e12 * max(abs(t_p1_rise - t_p1b_fall), abs(t_p1_fall - t_p1b_rise))
let skew_p1n_ps        = 1e12 * max(abs(t_p1n_rise - t_p1nb_fall), abs(t_p1n_fall - t_p1nb_rise))
let skew_p2e_ps        = 1e12 * max(abs(t_p2e_rise - t_p2eb_fall), abs(t_p2e_fall - t_p2eb_rise))
let skew_p1d_ps        = 1e12 * max(abs(t_p1d_rise - t_p1db_fall), abs(t_p1d_fall - t_p1db_rise))
let skew_p2_signed_ps  = 1e12 * (t_p2_fall - t_p2b_rise)
let skew_p1_signed_ps  = 1e12 * (t_p1_fall - t_p1b_rise)
let skew_p1n_signed_ps = 1e12 * (t_p1n_fall - t_p1nb_rise)
let skew_p1d_signed_ps = 1e12 * (t_p1d_fall - t_p1db_rise)

* A gap runs from the later of p1 and p1d falling to p2e or p2 rising,
* and from p2 falling to the first of p1n, p1 and p1d rising.
let p1_end             = max(t_p1_fall, t_p1d_fall)
let gap_p2e            = t_p2e_rise - p1_end
let gap_p2             = t_p2_rise - p1_end
let gap_p1n            = t_p1n_rise - t_p2_fall
let gap_p1             = min(t_p1_rise, t_p1d_rise) - t_p2_fall
let nonoverlap_ns      = 1e9 * min(min(gap_p2e, gap_p2), min(gap_p1n, gap_p1))

* The measured p1 rise opens the next hold phase, so the one that p1n
* ends began a period earlier.
let hold_window_ns     = 1e9 * (t_p1n_fall - t_p1_rise + period)

* Failed runs print values that miss every limit.
if valid = 0
  echo "error: an edge was not measured"
  let gate_delay_ps      = -1
  let p2e_advance_ns     = -1
  let p2e_advance_gates  = -1
  let p1n_advance_ns     = -1
  let p1n_advance_gates  = -1
  let p1d_advance_ns     = -1
  let p1d_advance_gates  = -1
  let skew_p2_ps         = 9999
  let skew_p1_ps         = 9999
  let skew_p1n_ps        = 9999
  let skew_p2e_ps        = 9999
  let skew_p1d_ps        = 9999
  let skew_p2_signed_ps  = 9999
  let skew_p1_signed_ps  = 9999
  let skew_p1n_signed_ps = 9999
  let skew_p1d_signed_ps = 9999
  let nonoverlap_ns      = -1
  let hold_window_ns     = -1
end

* report
echo "gate_delay_ps = $&gate_delay_ps"
echo "p2e_advance_ns = $&p2e_advance_ns"
echo "p2e_advance_gates = $&p2e_advance_gates"
echo "p1n_advance_ns = $&p1n_advance_ns"
echo "p1n_advance_gates = $&p1n_advance_gates"
echo "p1d_advance_ns = $&p1d_advance_ns"
echo "p1d_advance_gates = $&p1d_advance_gates"
echo "skew_p2_ps = $&skew_p2_ps"
echo "skew_p1_ps = $&skew_p1_ps"
echo "skew_p1n_ps = $&skew_p1n_ps"
echo "skew_p2e_ps = $&skew_p2e_ps"
echo "skew_p1d_ps = $&skew_p1d_ps"
echo "skew_p2_signed_ps = $&skew_p2_signed_ps"
echo "skew_p1_signed_ps = $&skew_p1_signed_ps"
echo "skew_p1n_signed_ps = $&skew_p1n_signed_ps"
echo "skew_p1d_signed_ps = $&skew_p1d_signed_ps"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "hold_window_ns = $&hold_window_ns"
.endc

.end
