# ---------------------------------------------------------------
# acbench.py  shared deck and runner for the small-signal benches
# ---------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)

PREAMBLE = """.include {header}
.include {netlist}
{schematics}.include {root}/design/rousha.spice
.include {root}/benches/fixture.spice
.include {root}/benches/trim.control
.param vcm          = 1.5
.param clock_low    = {clock_low}
.param clock_top    = {clock_top}
.param clock_high   = 24.5n
.param clock_period = 50n
.csparam vcmlevel = {{vcm}}
.csparam supply   = {{vdd}}
"""

# Noiseless ties for the nodes that float at DC, and the head of a
# control block that writes tables
TIES = """rtsumn   sumn    outp    1g  noisy=0
rtsump   sump    outn    1g  noisy=0
rtvxp    csp     vcm     1g  noisy=0
rtvxn    csn     vcm     1g  noisy=0

"""

CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""

# The clock sits at a DC level, so the real switches stay in one phase.
# The op-amp outputs (aoutp, aoutn) reach the output nets through 0 V
# probes with a current injection at the load side. The summing nodes are
# tied to their outputs and vx to vcm through noiseless 1 GOhm resistors,
# because they float at DC in hold.
DECK = """* rousha {title}
{preamble}
xdut     inp inn outp outn p1n p1nb p1d p1db vcm iref clk avdd 0
+        aoutp aoutn sump sumn cmfb csp csn                rousha_open

vinp     srcp    0       dc {{vcm}} ac 1
rinp     srcp    inp     50
vinn     srcn    0       dc {{vcm}} ac 0
rinn     srcn    inn     50

vprobep  aoutp   outp    dc 0 ac 0
iprobep  0       outp    dc 0 ac 0
vproben  aoutn   outn    dc 0 ac 0
iproben  0       outn    dc 0 ac 0

""" + TIES + CONTROL + """let tail_op_ua = 1e6*({tail})
echo "tail_op_ua = $&tail_op_ua"
{body}
.endc
.end
"""

TRANSIENT = """* rousha tail current while converting
{preamble}
xdut     inp inn outp outn p1n p1nb p1d p1db vcm iref clk avdd 0
+        outp outn sump sumn cmfb csp csn                  rousha_open

vinp     srcp    0       {{vcm}}
rinp     srcp    inp     50
vinn     srcn    0       {{vcm}}
rinn     srcn    inn     50

.control
set num_threads=1
option reltol=1e-3
save {tail_vectors}
tran 0.1n 0.6u 0 0.5n
let tail_current = {tail}
meas tran tail_average avg tail_current from=0.3u to=0.6u
let tail_tran_ua = 1e6*tail_average
echo "tail_tran_ua = $&tail_tran_ua"
.endc
.end
"""


def folder():
    return Path(os.environ["SIGNOFF_DIR"])


def fill(template, clock=None, **values):
    """A deck with the clock held at one level, or running when none is given."""
    low, top = (clock, clock) if clock is not None else ("0", "{vdd}")
    preamble = PREAMBLE.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                               schematics=outside_blocks(), root=ROOT, clock_low=low, clock_top=top)
    vectors = tail_vectors()
    tail = " + ".join(f"abs({vector})" for vector in vectors)
    return template.format(preamble=preamble, tail=tail, tail_vectors=" ".join(vectors), **values)


def outside_blocks():
    """Includes for the blocks that the configuration does not list.

    The drawn core's own configuration lists sha_core alone, so bias and
    clkgen come from their schematics there.
    """
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    return "".join(f".include {ROOT}/design/{block}.spice\n" for block in ("bias", "clkgen")
                   if not re.search(rf"(?im)^\.subckt\s+{block}\b", text))


def tail_vectors():
    """Drain-current vectors of the op-amp's tail, one for each device or finger.

    The schematic names the tail xtail inside xota. An extracted sha_core is
    flat with one device per finger, each found by its gate on vbp and its
    channel between avdd and the tail net.
    """
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    if re.search(r"(?im)^\.subckt\s+ota\b", text):
        return ["@n.xdut.xcore.xota.xtail.nsg13_hv_pmos[ids]"]
    body = re.search(r"(?ims)^\.subckt\s+sha_core\b(.*?)^\.ends", text)
    if not body:
        sys.exit("no sha_core subcircuit in the netlist")
    vectors = []
    for name, drain, gate, source in re.findall(r"(?im)^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+sg13_hv_pmos\b", body[1]):
        channel = {drain.lower(), source.lower()}
        if gate.lower() == "vbp" and "avdd" in channel and any(re.search(r"(^|_)tail$", net) for net in channel):
            vectors.append(f"@n.xdut.xcore.{name.lower()}.nsg13_hv_pmos[ids]")
    if not vectors:
        sys.exit("no tail device in the extracted sha_core")
    return vectors


def run(name, text):
    """Run one deck in the bench folder and return its printed figures."""
    deck = folder() / f"{name}.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder(), capture_output=True, text=True)
    (folder() / f"{name}.log").write_text(done.stdout + done.stderr)
    errors = [line for line in (done.stdout + done.stderr).splitlines() if re.match(r"\s*error", line, re.I)]
    if done.returncode != 0 or errors:
        sys.exit(f"{name}: ngspice failed ({done.returncode}): {'; '.join(errors[:3]) or 'see ' + name + '.log'}")
    figures = {key: float(value) for key, value in FIGURE.findall(done.stdout)}
    if not figures:
        sys.exit(f"{name}: ngspice printed no figure, see {name}.log")
    return figures


def table(name):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = folder() / name
    lines = path.read_text().splitlines()
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[1] != len(names):
        sys.exit(f"{name}: {data.shape[1]} columns under {len(names)} names")
    return {key: data[:, index] for index, key in enumerate(names)}


def operating_point(hold, transient):
    """The trim and tail-current figures shared by the small-signal benches."""
    return {
        "op_cm_error_mv": hold["op_cm_error_mv"],
        "tail_op_ua": hold["tail_op_ua"],
        "tail_tran_ua": transient["tail_tran_ua"],
        "tail_error_pct": 100 * (hold["tail_op_ua"] - transient["tail_tran_ua"]) / transient["tail_tran_ua"],
    }


def emit(figures):
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
