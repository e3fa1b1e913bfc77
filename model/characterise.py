# ---------------------------------------------------------------
# characterise.py  model parameters from block simulations
# ---------------------------------------------------------------
# Every parameter of model/rousha.sv is measured here at the corner that
# signoff names, on the netlist that it supplies (the extracted sha_core
# where it is drawn). Nothing is read from another bench's run.

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import acbench
import loop
import noise
from rousha_measure import MeasurementError, clock_edges, kept_instants, sample_at, transfer_reads

VCM        = 1.5
SOURCE_OHM = 50.0
PERIOD     = 50e-9

# ---------------------------------------------------------------- S1 across the swing
# Sampling phase held by a DC clock. Each side's plate node (csp, csn) is
# driven through its 50 ohm source and S1 at 1 MHz, and the plate's load
# to AC ground is read as a capacitance.
S1_LEVELS = np.round(np.arange(0.9, 2.1001, 0.05), 3)

# One side of the sweep; {this} is driven, {other} is held at AC ground.
S1_SIDE = """  alter @vin{this}[acmag] = 1
  alter @vin{other}[acmag] = 0
  ac lin 1 1e6 1e6
  let current = (v(src{this}) - v(in{this}))/{{source}}
  let r_{this}[k] = real((v(in{this}) - v(cs{this}))/current)
  let c_{this}[k] = -1/(omega*imag(v(cs{this})/current))
"""

# Every AC analysis solves its operating point from scratch. One level of
# 50 failed to converge under the planted clkgen fault (tt), and a
# 1e15 ohm shunt on every node lets it, while moving the trimmed cmfb
# node by about 1 uV.
S1_BODY = """option rshunt=1e15
setplot const
let levels = vector({count})*0.05 + 0.9
let r_p = vector({count})
let c_p = vector({count})
let r_n = vector({count})
let c_n = vector({count})
let omega = 2*pi*1e6
let k = 0
while k < {count}
  alter @vinp[dc] = levels[k]
  alter @vinn[dc] = levels[k]
""" + S1_SIDE.format(this="p", other="n") + S1_SIDE.format(this="n", other="p") + """  let k = k + 1
end
setplot const
setscale levels
wrdata s1.txt r_p c_p r_n c_n
"""

# ---------------------------------------------------------------- op-amp static transfer
# Hold phase held by a DC clock at the supply, so S2 is open and the cmfb
# tie is trimmed in hold. The 1 GOhm ties from the summing nodes to the
# output nets put the op-amp in unity feedback at DC, and a differential
# drive between its outputs and the output nets moves it across the swing
# (out = drive A/(1 + A), input = drive/(1 + A)). The tolerances are
# tightened because the input is a millivolt on 1.5 V nodes.
STATIC = """* rousha op-amp static transfer
{preamble}
xdut     inp inn outp outn p1n p1nb p1d p1db vcm iref clk avdd 0
+        aoutp aoutn sump sumn cmfb csp csn                rousha_open

vinp     srcp    0       dc {{vcm}}
rinp     srcp    inp     50
vinn     srcn    0       dc {{vcm}}
rinn     srcn    inn     50

vdrive   drive   0       dc 0
eprobep  aoutp   outp    drive   0   0.5
eproben  aoutn   outn    drive   0  -0.5

""" + acbench.TIES + acbench.CONTROL + """option reltol=1e-7 vntol=1e-10
dc vdrive -1.3 1.3 0.02
let output = v(aoutp) - v(aoutn)
let input  = v(sump) - v(sumn)
let common = (v(aoutp) + v(aoutn))/2
wrdata static.txt output input common
.endc
.end
"""

# ---------------------------------------------------------------- steps, clock running
# Held steps after a settle-in at zero: -1 V then +1 V (slew and the
# next-stage charge share), two zeros (reset level), then a ramp of nine
# levels across the swing upwards and the same ramp downwards (the held
# transfer and its memory). Each ramp starts one 0.25 V step beyond its
# first level (0.25 V past full scale), so that every level of the rising
# ramp follows a step up from the level before and every level of the
# falling ramp a step down. The kept value still carries a part of the
# previous kept value (the op-amp's slow settling tail), and the two
# ramps give that part at each level apart from the transfer itself.
# Both ramps sit about the same mean time, so a drift that is linear in
# time cancels from the transfer. Nine levels a ramp cost two periods
# more than the single ramp of seventeen before them; the model read on
# every second level of seventeen-level tables moved by 0.2 dB or less
# (design notes, section 5.6). Each level is set early in a hold phase,
# while S1 is open.
# Every held value is the charge the next stage keeps, read on the
# bench's transfer phase as the sine bench reads it. The step stays
# capped at 0.05 ns, because a 0.1 ns cap still moved the model's
# noiseless THD by 0.14 dB at tt.
SETTLE_IN = 4
SHARE_SPAN = 0.5e-9
SLEW_LEAD = 3e-9
RAMP      = np.round(np.linspace(-1.0, 1.0, 9), 4)
LEAD_IN   = float(RAMP[0] - (RAMP[1] - RAMP[0]))
LEAD_OUT  = float(RAMP[-1] + (RAMP[-1] - RAMP[-2]))
LEVELS    = [-1.0, 1.0, 0.0, 0.0, LEAD_IN, *RAMP, LEAD_OUT, *RAMP[::-1]]

STEP = """* rousha held steps
{preamble}
xdut     inp inn outp outn p1n p1nb p1d p1db vcm iref clk avdd 0
+        outp outn sump sumn cmfb csp csn                  rousha_open
.include {root}/benches/transfer.spice

vinp     srcp    0       pwl({plus})
rinp     srcp    inp     50
vinn     srcn    0       pwl({minus})
rinn     srcn    inn     50

""" + acbench.CONTROL + """save clk p1n p1nb p1d p1db outp outn readp readn vcmsrc transfer handback xdut.p1 xdut.p2 xdut.p2e
tran 0.02n {stop} 0 0.05n
let keptp = v(readp) - v(vcmsrc)
let keptn = v(readn) - v(vcmsrc)
wrdata step.txt clk p1n p1nb p1d p1db outp outn keptp keptn transfer handback xdut.p1 xdut.p2 xdut.p2e
.endc
.end
"""


def fail(message):
    sys.exit(f"characterise: {message}")


# ---------------------------------------------------------------- S1
def s1_table():
    body = S1_BODY.format(count=len(S1_LEVELS), source=SOURCE_OHM)
    acbench.run("s1", acbench.fill(acbench.DECK, title="S1 across the swing", clock="0", body=body))
    columns = acbench.table("s1.txt")
    table = np.column_stack([columns["levels"], columns["r_p"], columns["c_p"], columns["r_n"], columns["c_n"]])
    if table.shape[0] != len(S1_LEVELS) or not np.all(np.isfinite(table)):
        fail("S1 sweep gave no finite table")
    if np.any(table[:, [1, 3]] <= 0) or np.any(table[:, [2, 4]] <= 0):
        fail("S1 sweep gave a resistance or capacitance that is not positive")
    return table


# ---------------------------------------------------------------- static transfer
def static_curve():
    acbench.run("static", acbench.fill(STATIC, clock="{vdd}"))
    columns = acbench.table("static.txt")
    return static_figures(columns["output"], columns["input"], columns["common"])


def static_figures(output, single, common):
    """Offset, gains and common-mode shift of the op-amp's swept curve."""
    if np.any(np.diff(output) <= 0):
        fail("static transfer is not monotonic in the drive")
    offset = float(np.interp(0.0, output, single))
    inputs = single - offset
    slope = np.gradient(output, inputs)
    middle = int(np.argmin(np.abs(output)))
    swing = np.abs(output) <= 1.0
    return {
        "table": np.column_stack([output, inputs]),
        "opamp_offset_mv": 1e3 * offset,
        "opamp_gain_db": 20 * math.log10(slope[middle]),
        "opamp_gain_edge_db": 20 * math.log10(float(np.min(slope[swing]))),
        "static_cm_shift_mv": 1e3 * float(np.ptp(common[swing])),
    }


# ---------------------------------------------------------------- steps
def step_sources():
    """PWL texts for inp and inn, one level for each sample."""
    levels = [0.0] * SETTLE_IN + LEVELS
    plus, minus = ["0 {vcm}"], ["0 {vcm}"]
    for index, level in enumerate(levels):
        start = index * PERIOD + 2e-9
        previous = levels[index - 1] if index else 0.0
        for time, value in ((start, previous), (start + 1e-9, level)):
            plus.append(f"{time:.4g} {{vcm{value / 2:+g}}}")
            minus.append(f"{time:.4g} {{vcm{-value / 2:+g}}}")
    return " ".join(plus), " ".join(minus), (len(levels) + 1) * PERIOD + 10e-9


def first_after(edges, start, window=20e-9):
    later = edges[(edges > start) & (edges < start + window)]
    if not later.size:
        fail(f"no clock edge within {window * 1e9:g} ns after {start * 1e9:.3f} ns")
    return float(later[0])


def hold_share(time, output, joined, previous, span=SHARE_SPAN):
    """Share of the previous kept value that the output takes as p1d joins the next stage.

    The output's jump across the p1d rise at joined, span either side, over
    the distance from the output just before it to the previous kept value.
    """
    before, after = sample_at(time, output, [joined - span, joined + span])
    return float((after - before) / (previous - before))


def slew_rate(time, output, start, stop, final, lead=SLEW_LEAD):
    """Slew through the middle half of the rise to final, in V/us.

    The rise starts at the output's lowest point within lead after start
    and is read up to stop.
    """
    time = np.asarray(time, dtype=float)
    output = np.asarray(output, dtype=float)
    inside = (time >= start) & (time <= start + lead)
    if not np.any(inside):
        raise MeasurementError(f"no output point within {lead * 1e9:g} ns after {start * 1e9:.3f} ns")
    lowest = float(np.min(output[inside]))
    rising = (time >= time[inside][np.argmin(output[inside])]) & (time <= stop)
    quarter = lowest + 0.25 * (final - lowest)
    three = lowest + 0.75 * (final - lowest)
    t_quarter = float(np.interp(quarter, output[rising], time[rising]))
    t_three = float(np.interp(three, output[rising], time[rising]))
    if not t_three > t_quarter:
        raise MeasurementError("the step's output does not rise through its middle half")
    return 1e-6 * (three - quarter) / (t_three - t_quarter)


def steps():
    plus, minus, stop = step_sources()
    acbench.run("step", acbench.fill(STEP, clock=None, root=acbench.ROOT, plus=plus, minus=minus, stop=f"{stop:.4g}"))
    columns = acbench.table("step.txt")
    time = columns["time"]
    supply = float(os.environ["SIGNOFF_VDD"])
    half = supply / 2
    output = columns["outp"] - columns["outn"]
    charge = columns["keptp"] - columns["keptn"]

    try:
        clock_rise = clock_edges(time, columns["clk"], half, "rising")
        clock_fall = clock_edges(time, columns["clk"], half, "falling")
        p2e_fall = clock_edges(time, columns["xdut.p2e"], half, "falling")
        p1_rise = clock_edges(time, columns["xdut.p1"], half, "rising")
        p1n_fall = clock_edges(time, columns["p1n"], half, "falling")
        p2_rise = clock_edges(time, columns["xdut.p2"], half, "rising")
        p1d_rise = clock_edges(time, columns["p1d"], half, "rising")
    except MeasurementError as error:
        fail(str(error))

    # sample k is frozen at the first clock rise after its level is set,
    # and kept at the first p1n fall after that
    def frozen(index):
        return first_after(clock_rise, index * PERIOD + 3e-9, PERIOD)

    def kept_edge(index):
        return first_after(p1n_fall, frozen(index), PERIOD)

    first = SETTLE_IN
    samples = range(first, first + len(LEVELS))
    delays = {"delay_p2e_ps": [], "delay_p1_ps": [], "delay_p1n_ps": [], "delay_p2_ps": []}
    for index in samples:
        rise = frozen(index)
        fall = first_after(clock_fall, rise, PERIOD)
        delays["delay_p2e_ps"].append(first_after(p2e_fall, rise) - rise)
        delays["delay_p1_ps"].append(first_after(p1_rise, rise) - rise)
        delays["delay_p1n_ps"].append(first_after(p1n_fall, fall) - fall)
        delays["delay_p2_ps"].append(first_after(p2_rise, fall) - fall)
    figures = {name: 1e12 * float(np.mean(values)) for name, values in delays.items()}

    # kept value of every sample, read on the transfer phase
    phases = [columns[name] for name in ("p1n", "p1nb", "p1d", "p1db")]
    high = float(np.max(columns["p1n"]))
    edges = [kept_edge(index) for index in samples]
    try:
        kept_instants(time, *phases, high, edges, PERIOD)
        reads = transfer_reads(time, *phases, [columns["transfer"], columns["handback"]], high, edges)
        kept = dict(zip(samples, sample_at(time, charge, reads)))
    except MeasurementError as error:
        fail(str(error))

    # reset level: the output in the sampling phase before the second zero is frozen
    zero = first + 3
    end = frozen(zero)
    window = (time > end - 5e-9) & (time < end)
    figures["reset_v"] = float(np.mean(output[window]))

    # each ramp level with the kept value before it, rising and falling
    # (each ramp begins after its lead level in LEVELS; the falling ramp
    # is listed from its lowest level, the last one held)
    rising = range(first + LEVELS.index(LEAD_IN) + 1, first + LEVELS.index(LEAD_IN) + 1 + len(RAMP))
    falling = range(first + LEVELS.index(LEAD_OUT) + len(RAMP), first + LEVELS.index(LEAD_OUT), -1)
    figures["ramp"] = np.column_stack([RAMP, [kept[index] for index in rising],
                                       [kept[index - 1] for index in rising],
                                       [kept[index] for index in falling],
                                       [kept[index - 1] for index in falling]])
    figures["hold_ps"] = 1e12 * float(np.mean([kept_edge(index) - first_after(p1_rise, frozen(index))
                                               for index in samples]))

    # The -1 V to +1 V step gives the hold-start share, taken across the
    # p1d rise because at ss_3v0_85 the op-amp has moved the output up
    # before then, and the slew after it.
    start = first_after(p1_rise, frozen(first + 1))
    joined = first_after(p1d_rise, frozen(first + 1))
    final = kept[first + 1]
    try:
        figures["share"] = hold_share(time, output, joined, kept[first])
        figures["slew_v_per_us"] = slew_rate(time, output, start, kept_edge(first + 1), final)
    except MeasurementError as error:
        fail(str(error))
    figures["step_final_v"] = final
    return figures


def static_solution(goal, static, beta):
    """Held output with the op-amp's static error: v = goal - vin(v)/beta."""
    value = np.array(goal, dtype=float)
    for _ in range(8):
        value = goal - np.interp(value, static[:, 0], static[:, 1]) / beta
    return value


def memory_fit(ramp, model_memory):
    """Transfer and memory of each level from its rising and falling ramps.

    ramp holds the level, then the kept value and the kept value before
    it on the rising ramp, then the same on the falling ramp. The kept
    value k of a level after a previous kept value p is s + m (p - s),
    with s its own transfer and m the part of the previous value that it
    keeps. The two ramps give m = (k_fall - k_rise)/(p_fall - p_rise) and
    s = (k_rise - m p_rise)/(1 - m). The model's own settling keeps
    model_memory of the previous value already, so its table holds
    m - model_memory.
    """
    levels, k_rise, p_rise, k_fall, p_fall = np.asarray(ramp, dtype=float).T
    spread = p_fall - p_rise
    if np.any(spread <= 0):
        fail("a falling-ramp level does not follow a higher kept value than its rising twin")
    memory = (k_fall - k_rise) / spread
    transfer = (k_rise - memory * p_rise) / (1 - memory)
    return np.column_stack([levels, transfer]), np.column_stack([levels, memory - model_memory])


def ramp_fit(ramp, static, beta, opamp_gain_db):
    """Cs/Cf with its wiring, and the residual of each kept ramp level.

    The ramp's slope is corrected for the op-amp's linear static error.
    What the op-amp's curve does not explain is the residual, left to the
    sampled level's own term (S2's charge, the next stage's charge as p1n
    opens, and the rest).
    """
    loop_gain = 10 ** (opamp_gain_db / 20) * beta
    held_gain = float(np.polyfit(ramp[:, 0], ramp[:, 1], 1)[0])
    gain = held_gain * (1 + 1 / loop_gain)
    residual = ramp[:, 1] - static_solution(gain * ramp[:, 0], static, beta)
    return held_gain, gain, residual


# ---------------------------------------------------------------- all
def parameters(seed):
    """Every model parameter at this corner, with the figures behind them."""
    s1 = s1_table()
    static = static_curve()
    hold = loop.hold_margin()
    noise_hold, noise_figures = noise.measure()
    step = steps()

    beta = hold["beta_hold"]
    tau_ps = 1e12 / (2 * math.pi * hold["crossover_hold_mhz"] * 1e6)
    # the model's own memory: the share of the previous kept value at
    # hold start, left after settling through the hold with tau
    model_memory = step["share"] * math.exp(-step["hold_ps"] / tau_ps)
    ramp, memory = memory_fit(step["ramp"], model_memory)
    held_gain, gain, residual = ramp_fit(ramp, static["table"], beta, static["opamp_gain_db"])
    transfer = np.column_stack([ramp[:, 0], residual])
    scalars = {
        "vcm": VCM,
        "source_ohm": SOURCE_OHM,
        "delay_p2e_ps": step["delay_p2e_ps"],
        "delay_p1_ps": step["delay_p1_ps"],
        "delay_p1n_ps": step["delay_p1n_ps"],
        "delay_p2_ps": step["delay_p2_ps"],
        "gain": gain,
        "beta": beta,
        "tau_ps": tau_ps,
        "slew_v_per_us": step["slew_v_per_us"],
        "reset_v": step["reset_v"],
        "share": step["share"],
        "noise_vrms": 1e-6 * noise_figures["full_uvrms"],
        "seed": seed,
    }
    figures = {
        "s1_r_mid_ohm": float(np.interp(VCM, s1[:, 0], s1[:, 1])),
        "s1_r_swing_ohm": float(np.ptp(s1[(s1[:, 0] >= 1.0) & (s1[:, 0] <= 2.0), 1])),
        "cs_plate_pf": 1e12 * float(np.interp(VCM, s1[:, 0], s1[:, 2])),
        "opamp_gain_db": static["opamp_gain_db"],
        "opamp_gain_edge_db": static["opamp_gain_edge_db"],
        "opamp_offset_mv": static["opamp_offset_mv"],
        "static_cm_shift_mv": static["static_cm_shift_mv"],
        "crossover_hold_mhz": hold["crossover_hold_mhz"],
        "noise_full_uvrms": noise_figures["full_uvrms"],
        "held_gain": held_gain,
        "injection_mv": 1e3 * float(np.interp(0.0, ramp[:, 0], residual)),
        "residual_span_mv": 1e3 * float(np.ptp(residual)),
        "step_final_v": step["step_final_v"],
        "memory_mid_ppm": 1e6 * float(np.interp(0.0, memory[:, 0], memory[:, 1])),
        "memory_edge_ppm": 1e6 * float(np.max(memory[[0, -1], 1])),
    }
    return scalars, s1, static["table"], transfer, memory, figures


def write(path, scalars, s1, static, transfer, memory):
    lines = [f"{name} {value:.9g}" for name, value in scalars.items()]
    lines += ["s1 " + " ".join(f"{value:.9g}" for value in row) for row in s1]
    lines += ["static " + " ".join(f"{value:.9g}" for value in row) for row in static]
    lines += ["transfer " + " ".join(f"{value:.9g}" for value in row) for row in transfer]
    lines += ["memory " + " ".join(f"{value:.9g}" for value in row) for row in memory]
    Path(path).write_text("\n".join(lines) + "\n")
