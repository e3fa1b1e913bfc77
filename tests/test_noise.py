# ---------------------------------------------------------------
# test_noise.py  frozen-charge observer against exact kT/C
# ---------------------------------------------------------------

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402

BOLTZMANN = 1.380649e-23
KELVIN    = 300.15
CS        = 3.0e-12
CF        = 2.2e-12
CP        = 0.7e-12
CX        = 1.0e-12
CB        = 1.5e-12

# Each side: S2 stand-in, far plates on their own resistors, Cp to ground.
# The two sides differ, so no term can cancel against its mirror. Each far
# plate also has CB to ground, because a far plate with Cs alone on it
# holds exactly kT Cs itself and a flipped plate term would then read the
# same total.
SIDES = {
    "sumn": {"s2": 120, "cs": 80, "cf": 50},
    "sump": {"s2": 150, "cs": 60, "cf": 90},
}

DECK = """* frozen charge, synthetic case
.temp 27
vinp     drive   0       dc 0 ac 1
{network}
{observer}
.control
set num_threads=1
{sample}
.endc
.end
"""


def network(series=None, cross=False):
    """Netlist and observer units; with series, each capacitor sits behind its own resistor."""
    lines, units = [], []
    for side, ohms in SIDES.items():
        lines.append(f"r{side}s2   {side}   0       {ohms['s2']}")
        lines.append(f"c{side}p    {side}   0       {CP}")
        for kind, farad in (("cs", CS), ("cf", CF)):
            far = f"{side}_{kind}"
            lines.append(f"r{far}    {far}   {'drive' if far == 'sumn_cs' else 0}   {ohms[kind]}")
            lines.append(f"cb{far}   {far}   0       {CB}")
            plate = side
            if series:
                plate = f"{far}_plate"
                lines.append(f"rseries{far}  {side}  {plate}  {series}")
            lines.append(f"c{far}    {plate}   {far}   {farad}")
            units.append((side, plate, far, kind))
    if cross:
        lines.append(f"cx       sumn    sump    {CX}")
    return "\n".join(lines), units


def summing(cross=False):
    return CS + CF + CP + (2 * CX if cross else 0)


def run(tmp_path, text):
    deck = tmp_path / "frozen.sp"
    deck.write_text(text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"(?im)^\s*error", done.stdout + done.stderr), done.stdout + done.stderr
    return noise.frozen_noise(tmp_path, "")


def frozen(tmp_path, terms, series=None, cross=False):
    text, _ = network(series, cross)
    limits, shares = run(tmp_path, DECK.format(network=text, observer=noise.observer(terms), sample=noise.SAMPLE))
    return limits, shares


def exact_uvrms(cross=False):
    return 1e6 * math.sqrt(2 * BOLTZMANN * KELVIN * summing(cross) / CF**2)


def bench_terms(units, cross=False):
    return noise.frozen_terms(units, CS, CF, CF / summing(cross))


# ---------------------------------------------------------------- observer
def test_frozen_charge_is_kt_times_summing_capacitance(tmp_path):
    _, units = network()
    limits, shares = frozen(tmp_path, bench_terms(units))
    assert limits[noise.FROZEN_KEPT] == pytest.approx(exact_uvrms(), rel=5e-3)
    assert limits[noise.FROZEN_LIMITS[-1]] == pytest.approx(limits[noise.FROZEN_KEPT], rel=1e-3)
    assert {name for _, name, _ in shares} == {f"r{side}{end}" for side in SIDES for end in ("s2", "_cs", "_cf")}
    assert sum(share for share, _, _ in shares) == pytest.approx(100, abs=0.1)


@pytest.mark.parametrize("index", range(5))
@pytest.mark.parametrize("change", ["sign", "double"])
def test_every_term_has_its_own_sign_and_weight(tmp_path, index, change):
    _, units = network()
    terms = bench_terms(units)
    gain, plus, minus = terms[index]
    terms[index] = (-gain if change == "sign" else 2 * gain, plus, minus)
    limits, _ = frozen(tmp_path, terms)
    assert abs(limits[noise.FROZEN_KEPT] / exact_uvrms() - 1) > 0.05


def test_sides_are_differenced_with_a_coupling_capacitance(tmp_path):
    # The difference of the sides holds 2 Cx more than their powers added.
    _, units = network(cross=True)
    limits, _ = frozen(tmp_path, bench_terms(units, cross=True), cross=True)
    assert limits[noise.FROZEN_KEPT] == pytest.approx(exact_uvrms(cross=True), rel=5e-3)

    sides_added = 1e6 * math.sqrt(2 * BOLTZMANN * KELVIN * (CS + CF + CP + CX) / CF**2)
    assert abs(limits[noise.FROZEN_KEPT] / sides_added - 1) > 0.05


def test_plates_behind_series_resistance(tmp_path):
    # Read on the plates the integral converges to kT/C. Read on the summing
    # nodes the resistors' white noise keeps it growing with the upper limit.
    _, units = network(series=2)
    limits, _ = frozen(tmp_path, bench_terms(units), series=2)
    assert limits[noise.FROZEN_KEPT] == pytest.approx(exact_uvrms(), rel=5e-3)

    at_node = [(side, side, far, kind) for side, _, far, kind in units]
    limits, _ = frozen(tmp_path, bench_terms(at_node), series=2)
    assert limits[noise.FROZEN_LIMITS[-1]] > 2 * exact_uvrms()


# ---------------------------------------------------------------- integration and reading
def test_power_law_integral_of_a_single_pole():
    frequency = np.logspace(3, 13, 201)
    corner = 2e8
    density = np.sqrt(1e-16 / (1 + (frequency / corner) ** 2))
    total = noise.cumulative_power(frequency, density)[-1]
    assert total == pytest.approx(1e-16 * corner * (math.atan(1e13 / corner) - math.atan(1e3 / corner)), rel=2e-3)


def test_inverse_frequency_power_gives_equal_decades():
    frequency = np.logspace(3, 9, 61)
    cumulative = noise.cumulative_power(frequency, np.sqrt(1e-10 / frequency))
    decades = np.diff(cumulative[::10])
    assert decades == pytest.approx(np.full(6, 1e-10 * math.log(10)), rel=1e-9)


def test_missing_limit_fails():
    frequency = np.logspace(3, 9, 61)
    cumulative = noise.cumulative_power(frequency, np.ones(61))
    with pytest.raises(SystemExit, match="no sweep point"):
        noise.power_to(frequency, cumulative, 3e9 * 1.01)


def test_device_totals_leave_out_generators():
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_rinp", "onoise_rinp_thermal",
             "onoise_rinp_1overf", "onoise_n.xdut.xcore.x14.nsg13_hv_pmos",
             "onoise_n.xdut.xcore.x14.nsg13_hv_pmos_rgate", "onoise_n.xdut.xcore.x14.nsg13_hv_pmos_idid"]
    assert noise.device_totals(names) == ["onoise_n.xdut.xcore.x14.nsg13_hv_pmos", "onoise_rinp"]
    assert noise.instance_name("n.xdut.xcore.x14.nsg13_hv_pmos") == "xdut.xcore.x14"
    assert noise.instance_name("rinp") == "rinp"


def test_truncated_raw_file_fails(tmp_path):
    _, units = network()
    frozen(tmp_path, bench_terms(units))
    raw = tmp_path / "frozen.raw"
    raw.write_bytes(raw.read_bytes()[:-800])
    with pytest.raises(SystemExit, match="not a whole real plot"):
        noise.frozen_noise(tmp_path, "")


# ---------------------------------------------------------------- sampler units
SCHEMATIC = """.subckt sampler inp inn sump sumn outp outn csp csn vcm p1 p1b p2 p2b p2e p2eb avdd avss
xcsp1   sumn  csp   cap_cmim  w=15.76u  l=15.76u
xcsn1   sump  csn   cap_cmim  w=15.76u  l=15.76u
xcfp1   sumn  cfp   cap_cmim  w=15.76u  l=15.76u
xcfn1   sump  cfn   cap_cmim  w=15.76u  l=15.76u
.ends sampler
"""

EXTRACTED = """.subckt sha_core inp inn outp outn aoutp aoutn sump sumn cmfb csp csn vcm
X41 sumn xsampler_cfp cap_cmim l=15.76u w=15.76u
X62 sumn csp cap_cmim l=15.76u w=15.76u
X102 sump csn cap_cmim l=15.76u w=15.76u
X108 sump xsampler_cfn cap_cmim l=15.76u w=15.76u
X11 avss avss cap_cmim l=15.76u w=15.76u
.ends
"""


def test_units_of_the_schematic_sampler():
    assert sorted(noise.sampler_units(SCHEMATIC)) == [
        ("sumn", "xdut.xcore.xsampler.xcfp1.1", "xdut.xcore.xsampler.cfp", "cf"),
        ("sumn", "xdut.xcore.xsampler.xcsp1.1", "csp", "cs"),
        ("sump", "xdut.xcore.xsampler.xcfn1.1", "xdut.xcore.xsampler.cfn", "cf"),
        ("sump", "xdut.xcore.xsampler.xcsn1.1", "csn", "cs"),
    ]


def test_units_of_the_extracted_core():
    assert sorted(noise.sampler_units(EXTRACTED)) == [
        ("sumn", "xdut.xcore.x41.1", "xdut.xcore.xsampler_cfp", "cf"),
        ("sumn", "xdut.xcore.x62.1", "csp", "cs"),
        ("sump", "xdut.xcore.x102.1", "csn", "cs"),
        ("sump", "xdut.xcore.x108.1", "xdut.xcore.xsampler_cfn", "cf"),
    ]


def test_unit_on_the_other_side_fails():
    with pytest.raises(SystemExit, match="not a plate of that side"):
        noise.sampler_units(EXTRACTED.replace("X62 sumn csp", "X62 sumn csn"))


def test_capacitor_missing_from_a_side_fails():
    units = [unit for unit in noise.sampler_units(EXTRACTED) if unit[2] != "csn"]
    with pytest.raises(SystemExit, match="not for both capacitors"):
        noise.frozen_terms(units, CS, CF, 0.4)
