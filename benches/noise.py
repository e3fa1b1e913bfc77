# ---------------------------------------------------------------
# noise.py  output noise estimate from hold and sampling .noise
# ---------------------------------------------------------------
# ngspice has no periodic noise analysis, so every figure here is an
# estimate from .noise in one static phase plus computed kT/C.

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import acbench
from rousha_measure import MeasurementError
from rousha_measure.loop import feedback_factor

BOLTZMANN       = 1.380649e-23
PLATE_FREQUENCY = 1e6
FROZEN_LIMITS   = (1e10, 1e11, 1e12, 1e13)
FROZEN_KEPT     = 1e12
SHARES_SHOWN    = 12

# Two AC runs at 1 MHz separate the feedback factor from the op-amp's own
# output-to-input coupling, which the loop gain of about 2,000 would
# otherwise read as picofarads of extra summing-node capacitance.
FEEDBACK_RUN = """ac lin 1 1e6 1e6
let load_d   = v(outp) - v(outn)
let driver_d = v(aoutp) - v(aoutn)
let sum_d    = v(sump) - v(sumn)
let {run}_load_re   = real(load_d)
let {run}_load_im   = imag(load_d)
let {run}_driver_re = real(driver_d)
let {run}_driver_im = imag(driver_d)
let {run}_sum_re    = real(sum_d)
let {run}_sum_im    = imag(sum_d)
echo "{run}_load_re = $&{run}_load_re"
echo "{run}_load_im = $&{run}_load_im"
echo "{run}_driver_re = $&{run}_driver_re"
echo "{run}_driver_im = $&{run}_driver_im"
echo "{run}_sum_re = $&{run}_sum_re"
echo "{run}_sum_im = $&{run}_sum_im"
"""

HOLD = ("""alter @vinp[acmag] = 0
alter @vprobep[acmag] = 0.5
alter @vproben[acmag] = -0.5
""" + FEEDBACK_RUN.format(run="voltage") + """alter @vprobep[acmag] = 0
alter @vproben[acmag] = 0
alter @iprobep[acmag] = 1
alter @iproben[acmag] = -1
""" + FEEDBACK_RUN.format(run="current") + """alter @iprobep[acmag] = 0
alter @iproben[acmag] = 0
alter @vinp[acmag] = 1
noise v(outp,outn) vinp dec 20 10k 10g
let hold_uvrms = 1e6*onoise_total
echo "hold_uvrms = $&hold_uvrms"
""")

# The spectra plot is written whole, with each device's contribution,
# because the shares and the convergence are integrated here to several
# upper limits from one sweep.
SAMPLE = f"""noise v(frozen) vinp dec 20 10k {FROZEN_LIMITS[-1]:g} 1
let frozen_ngspice_uvrms = 1e6*onoise_total
echo "frozen_ngspice_uvrms = $&frozen_ngspice_uvrms"
setplot previous
set filetype=binary
write frozen.raw
"""

# Each side's frozen charge is Cp v(sum) plus, for every Cs and Cf unit,
# its capacitance times the voltage from its summing-node plate to its far
# plate. The kit's cap_cmim has a 55 mOhm resistor (R1) between PLUS and
# the plate itself (node 1), inside the charge island. Read at PLUS, its
# noise reaches the observer as white noise up to several THz and the
# integral never converges, so each unit is read behind it.
SIDES         = {"sumn": ("csp", "cfp"), "sump": ("csn", "cfn")}
MIM_PLATE     = "1"


# sha_core alone with its switches in hold and the op-amp off. Each AC
# run drives one pair of plate nets differentially and reads the charge
# that reaches the summing nodes, so the extracted wiring, S2's off-state
# coupling and the corner's cap_cmim model are all in Cs and Cf.
PLATES = """* rousha sampler capacitances
.include {header}
.include {netlist}
.option rshunt=1e12

vdd      avdd    0       {{vdd}}
vp1      p1      0       {{vdd}}
vp1b     p1b     0       0
vp2      p2      0       0
vp2b     p2b     0       {{vdd}}
vp2e     p2e     0       0
vp2eb    p2eb    0       {{vdd}}
vbp      vbp     0       {{vdd}}
vbpc     vbpc    0       {{vdd}}
vbn      vbn     0       0
vbnc     vbnc    0       0
vcmfb    cmfb    0       0
vvcm     vcm     0       1.5
vinp     inp     0       1.5
vinn     inn     0       1.5
vaoutp   aoutp   0       1.5
vaoutn   aoutn   0       1.5
voutp    outp    0       dc 1.5 ac 0
voutn    outn    0       dc 1.5 ac 0
vcsp     csp     0       dc 1.5 ac 0
vcsn     csn     0       dc 1.5 ac 0
vsump    sump    0       1.5
vsumn    sumn    0       1.5

xcore    inp inn outp outn aoutp aoutn sump sumn cmfb csp csn vcm
+        vbp vbpc vbn vbnc p1 p1b p2 p2b p2e p2eb avdd 0            sha_core

.control
set num_threads=1
let omega = 2*pi*{frequency}

* feedback plates, through S4
alter @voutp[acmag] = 0.5
alter @voutn[acmag] = -0.5
ac lin 1 {frequency} {frequency}
let feedback_pf = 1e12*abs(imag(i(vsumn) - i(vsump)))/omega
echo "feedback_pf = $&feedback_pf"
alter @voutp[acmag] = 0
alter @voutn[acmag] = 0

* sampling plates
alter @vcsp[acmag] = 0.5
alter @vcsn[acmag] = -0.5
ac lin 1 {frequency} {frequency}
let sampling_pf = 1e12*abs(imag(i(vsumn) - i(vsump)))/omega
echo "sampling_pf = $&sampling_pf"
.endc
.end
"""


def corner_value(name):
    """A corner variable from signoff, which has no fallback."""
    value = os.environ.get(name)
    if value is None:
        sys.exit(f"noise: {name} is not set")
    return value


def plate_capacitances():
    """Cs and Cf of one side at this corner, in farads."""
    text = PLATES.format(header=corner_value("SIGNOFF_HEADER"), netlist=corner_value("SIGNOFF_NETLIST"),
                         frequency=PLATE_FREQUENCY)
    figures = acbench.run("plates", text)
    if min(figures["sampling_pf"], figures["feedback_pf"]) <= 0:
        sys.exit("noise: a sampler capacitance reads zero")
    return 1e-12 * figures["sampling_pf"], 1e-12 * figures["feedback_pf"]


def measured_beta(figures):
    def value(run, node):
        return complex(figures[f"{run}_{node}_re"], figures[f"{run}_{node}_im"])

    try:
        return feedback_factor(*[tuple(value(run, node) for node in ("load", "driver", "sum"))
                                 for run in ("voltage", "current")])
    except MeasurementError as error:
        sys.exit(f"noise: {error}")


def observer(terms, output="frozen"):
    """Noiseless VCVS chain whose output is the sum of gain * v(plus, minus)."""
    lines = []
    below = "0"
    for index, (gain, plus, minus) in enumerate(terms, 1):
        node = output if index == len(terms) else f"{output}_{index}"
        lines.append(f"e{output}{index:<4d} {node:<12s} {below:<12s} {plus} {minus} {gain:.9g}")
        below = node
    return "\n".join(lines) + "\n"


def frozen_terms(units, sampling, feedback, beta):
    """Observer terms for the charge difference of the two summing nodes over Cf.

    units holds (summing node, plate node, far node, "cs" or "cf") for every
    capacitor unit. Csum is Cf/beta, so the op-amp's input capacitance is in
    Cp, which is read on the summing nodes themselves.
    """
    capacitance = {"cs": sampling, "cf": feedback}
    counts = {}
    for summing, _, _, kind in units:
        counts[summing, kind] = counts.get((summing, kind), 0) + 1
    if sorted(counts) != sorted((side, kind) for side in SIDES for kind in capacitance):
        sys.exit(f"noise: sampler units found for {sorted(counts)}, not for both capacitors of both sides")

    parasitic = feedback / beta - sampling - feedback
    terms = [(parasitic / feedback, "sumn", "sump")]
    for summing, plate, far, kind in units:
        sign = 1 if summing == "sumn" else -1
        terms.append((sign * capacitance[kind] / counts[summing, kind] / feedback, plate, far))
    return terms


def sampler_units(text):
    """Cs and Cf units of both sides in the corner's netlist, as flattened nets.

    The schematic keeps the sampler as xsampler inside xcore. The extracted
    sha_core is flat, with the sampler's own nets named xsampler_NET.
    """
    sampler = re.search(r"(?ims)^\.subckt\s+sampler\b(.*?)^\.ends", text)
    if sampler:
        body, prefix, inner = sampler[1], "xdut.xcore.xsampler.", "xdut.xcore.xsampler."
    else:
        core = re.search(r"(?ims)^\.subckt\s+sha_core\b(.*?)^\.ends", text)
        if not core:
            sys.exit("noise: no sampler or sha_core subcircuit in the netlist")
        body, prefix, inner = core[1], "xdut.xcore.", "xdut.xcore.xsampler_"

    units = []
    for name, summing, far in re.findall(r"(?im)^(x\S+)\s+(sum[np])\s+(\S+)\s+cap_cmim\b", body):
        summing, far = summing.lower(), far.lower()
        plate_net = far.removeprefix("xsampler_")
        if plate_net not in SIDES[summing]:
            sys.exit(f"noise: {name} joins {summing} to {far}, which is not a plate of that side")
        kind = "cs" if plate_net == SIDES[summing][0] else "cf"
        far_node = far if kind == "cs" else inner + plate_net
        units.append((summing, f"{prefix}{name.lower()}.{MIM_PLATE}", far_node, kind))
    return units


def read_spectra(path):
    """Names and columns of one real plot in a binary ngspice raw file."""
    head, _, body = path.read_bytes().partition(b"Binary:\n")
    lines = head.decode().splitlines()
    field = {line.split(":")[0]: line.split(":", 1)[1].strip() for line in lines if ":" in line}
    count, points = int(field["No. Variables"]), int(field["No. Points"])
    if field.get("Flags") != "real" or len(body) < 8 * count * points:
        sys.exit(f"noise: {path.name} is not a whole real plot")
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split()[1] for index in range(count)]
    values = np.frombuffer(body, dtype="<f8", count=count * points).reshape(points, count)
    return names, values


def cumulative_power(frequency, density):
    """Running integral of density^2 over frequency, a power law between points."""
    power = np.asarray(density, dtype=float) ** 2
    low, high = power[:-1], power[1:]
    start, ratio = frequency[:-1], frequency[1:] / frequency[:-1]
    segment = 0.5 * (low + high) * (frequency[1:] - start)

    sloped = (low > 0) & (high > 0) & (low != high)
    exponent = np.zeros_like(low)
    exponent[sloped] = np.log(high[sloped] / low[sloped]) / np.log(ratio[sloped])
    inverse = sloped & (np.abs(exponent + 1) < 1e-9)
    law = sloped & ~inverse
    segment[law] = low[law] * start[law] * (ratio[law] ** (exponent[law] + 1) - 1) / (exponent[law] + 1)
    segment[inverse] = low[inverse] * start[inverse] * np.log(ratio[inverse])
    return np.concatenate([[0.0], np.cumsum(segment)])


def power_to(frequency, cumulative, limit):
    index = int(np.argmin(np.abs(np.log(frequency / limit))))
    if abs(math.log(frequency[index] / limit)) > 1e-6:
        sys.exit(f"noise: no sweep point at {limit:g} Hz")
    return cumulative[index]


def device_totals(names):
    """Each device's own contribution, without the generators listed under it."""
    contributions = set(name for name in names if name.startswith("onoise_")) - {"onoise_spectrum"}
    generators = set()
    for name in contributions:
        cuts = [index for index, letter in enumerate(name) if letter == "_"][1:]
        if any(name[:cut] in contributions for cut in cuts):
            generators.add(name)
    return sorted(contributions - generators)


def instance_name(name):
    """Instance path of a kit device (n.xdut.xcore.x14.nsg13_hv_pmos), or the element itself."""
    path = name.split(".")
    return ".".join(path[1:-1]) if len(path) > 2 and len(path[0]) == 1 else name


def device_nets(text):
    """Terminals of each transistor and MIM placed directly in sha_core."""
    core = re.search(r"(?ims)^\.subckt\s+sha_core\b(.*?)^\.ends", text)
    body = core[1] if core else ""
    nets = {}
    for name, drain, gate, source, model in re.findall(
            r"(?im)^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_hv_([np]mos)\b", body):
        nets[f"xdut.xcore.{name.lower()}"] = f"{model} d {drain} g {gate} s {source}"
    for name, plus, minus in re.findall(r"(?im)^(x\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\b", body):
        nets[f"xdut.xcore.{name.lower()}"] = f"mim {plus} {minus}"
    return nets


def frozen_noise(folder, netlist_text):
    """Frozen charge at each upper limit, and the largest device shares at the kept one."""
    names, values = read_spectra(folder / "frozen.raw")
    frequency = values[:, names.index("frequency")]
    total = cumulative_power(frequency, values[:, names.index("onoise_spectrum")])
    kept = power_to(frequency, total, FROZEN_KEPT)

    shares = []
    for name in device_totals(names):
        power = power_to(frequency, cumulative_power(frequency, values[:, names.index(name)]), FROZEN_KEPT)
        shares.append((100 * power / kept, instance_name(name.removeprefix("onoise_"))))
    counted = sum(share for share, _ in shares)
    if abs(counted - 100) > 1:
        sys.exit(f"noise: the device contributions add to {counted:.2f} % of the frozen charge")

    nets = device_nets(netlist_text)
    shares = [(share, name, nets.get(name, "")) for share, name in sorted(shares, reverse=True)[:SHARES_SHOWN]]
    limits = {limit: 1e6 * math.sqrt(power_to(frequency, total, limit)) for limit in FROZEN_LIMITS}
    return limits, shares


def limit_name(limit):
    return f"{limit / 1e12:g}t" if limit >= 1e12 else f"{limit / 1e9:g}g"


def measure_all():
    """Noise figures at this corner, and the device shares of the frozen charge."""
    kelvin = float(corner_value("SIGNOFF_TEMP")) + 273.15
    netlist_text = Path(corner_value("SIGNOFF_NETLIST")).read_text()
    hold = acbench.run("hold", acbench.fill(acbench.DECK, title="hold noise", clock="{vdd}", body=HOLD))
    sampling, feedback = plate_capacitances()
    beta = measured_beta(hold)
    summing = feedback / beta

    # kT/C of the plates for the specification's figure
    plate = 1e6 * math.sqrt(2 * BOLTZMANN * kelvin * summing / feedback**2)

    # charge that S2 freezes on the summing nodes, referred to the output by Cf
    terms = frozen_terms(sampler_units(netlist_text), sampling, feedback, beta)
    deck = acbench.fill(acbench.DECK, title="sampling noise, frozen charge", clock="0", body=SAMPLE)
    marker = "\n.control\nset num_threads=1\n"
    if deck.count(marker) != 1:
        sys.exit("noise: no single control block in the sampling deck")
    sample = acbench.run("sample", deck.replace(marker, "\n" + observer(terms) + marker))
    limits, shares = frozen_noise(acbench.folder(), netlist_text)
    if abs(limits[FROZEN_LIMITS[-1]] / sample["frozen_ngspice_uvrms"] - 1) > 1e-3:
        sys.exit(f"noise: frozen charge integrates to {limits[FROZEN_LIMITS[-1]]:.4g} uV here "
                 f"and {sample['frozen_ngspice_uvrms']:.4g} uV in ngspice")
    frozen = limits[FROZEN_KEPT]
    following = limits[FROZEN_LIMITS[FROZEN_LIMITS.index(FROZEN_KEPT) + 1]]

    figures = {
        "total_uvrms": math.hypot(hold["hold_uvrms"], plate),
        "full_uvrms": math.hypot(hold["hold_uvrms"], frozen),
        "hold_uvrms": hold["hold_uvrms"],
        "plate_uvrms": plate,
        "frozen_uvrms": frozen,
        **{f"frozen_{limit_name(limit)}_uvrms": value for limit, value in limits.items()},
        "frozen_next_decade_pct": 100 * (following / frozen - 1),
        "beta": beta,
        "cs_pf": 1e12 * sampling,
        "cf_pf": 1e12 * feedback,
        "cp_pf": 1e12 * (summing - sampling - feedback),
    }
    return hold, figures, shares


def measure():
    """Noise figures at this corner, from a hold and a sampling .noise run."""
    hold, figures, _ = measure_all()
    return hold, figures


def main():
    hold, figures, shares = measure_all()
    transient = acbench.run("transient", acbench.fill(acbench.TRANSIENT))
    acbench.emit({**figures, **acbench.operating_point(hold, transient)})
    print(f"frozen charge by device, percent of its power to {FROZEN_KEPT / 1e12:g} THz")
    for share, name, nets in shares:
        print(f"  {share:6.2f} %  {name:<44s} {nets}")


if __name__ == "__main__":
    main()
