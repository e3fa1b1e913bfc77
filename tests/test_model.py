# ---------------------------------------------------------------
# test_model.py  real-number model against known parameters
# ---------------------------------------------------------------

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from rousha_measure import analyse

ROOT    = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
POINTS  = 128
CYCLES  = 7

# An ideal corner: flat S1, an op-amp with 1e9 of gain, no residual,
# no noise, fast settling.
IDEAL = {
    "vcm": 1.5, "source_ohm": 50, "delay_p2e_ps": 1200, "delay_p1_ps": 2900,
    "delay_p1n_ps": 900, "delay_p2_ps": 2900, "gain": 1.0, "beta": 0.43,
    "tau_ps": 100, "slew_v_per_us": 1e4, "reset_v": 0.0, "share": 0.6,
    "noise_vrms": 0.0, "seed": 1,
}


def lines(scalars, static=lambda v: v * 1e-9, residual=lambda v: 0.0, tables=("s1", "static", "transfer")):
    text = [f"{name} {value}" for name, value in scalars.items()]
    if "s1" in tables:
        text += [f"s1 {level:.3f} 1 3.3e-12 1 3.3e-12" for level in np.linspace(0.9, 2.1, 25)]
    if "static" in tables:
        text += [f"static {out:.4f} {static(out):.9e}" for out in np.linspace(-1.3, 1.3, 131)]
    if "transfer" in tables:
        text += [f"transfer {level:.4f} {residual(level):.9e}" for level in np.linspace(-1, 1, 41)]
    return "\n".join(text) + "\n"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    return model.build(tmp_path_factory.mktemp("model"))


def record(binary, tmp_path, text):
    params = tmp_path / "params.txt"
    params.write_text(text)
    held = tmp_path / "held.txt"
    done = subprocess.run([str(binary), f"+params={params}", f"+frequency={CYCLES * 20e6 / POINTS}",
                           f"+points={POINTS}", f"+out={held}"], capture_output=True, text=True)
    return done, held


def spectrum(binary, tmp_path, text):
    done, held = record(binary, tmp_path, text)
    assert done.returncode == 0, done.stdout + done.stderr
    return analyse(np.loadtxt(held, ndmin=2)[:, 1], CYCLES, input_amplitude=1.0)


def test_ideal_parameters_hold_the_input(binary, tmp_path):
    figures = spectrum(binary, tmp_path, lines(IDEAL))
    assert abs(figures.gain_db) < 0.01
    assert figures.thd_dbc < -120


def test_static_cubic_gives_its_third_harmonic(binary, tmp_path):
    # v = target - c v^3 / beta, so HD3 = (c / beta) / 4 at 1 V
    c = 4e-3 * IDEAL["beta"]
    figures = spectrum(binary, tmp_path, lines(IDEAL, static=lambda v: c * v**3))
    assert figures.harmonic_dbc[3] == pytest.approx(20 * math.log10(1e-3), abs=0.5)


def test_kept_residual_gives_its_third_harmonic(binary, tmp_path):
    # kept = s + c s^3 with Cs/Cf of one, so HD3 = c/4 at 1 V
    figures = spectrum(binary, tmp_path, lines(IDEAL, residual=lambda v: 4e-3 * v**3))
    assert figures.harmonic_dbc[3] == pytest.approx(20 * math.log10(1e-3), abs=0.5)


def test_noise_draw_sets_sinad(binary, tmp_path):
    figures = spectrum(binary, tmp_path, lines({**IDEAL, "noise_vrms": 1e-3}))
    assert figures.sinad_db == pytest.approx(20 * math.log10(math.sqrt(0.5) / 1e-3), abs=1.5)


def test_slew_limit_distorts(binary, tmp_path):
    figures = spectrum(binary, tmp_path, lines({**IDEAL, "slew_v_per_us": 10}))
    assert figures.thd_dbc > -60


def test_missing_table_fails(binary, tmp_path):
    done, _ = record(binary, tmp_path, lines(IDEAL, tables=("s1", "static")))
    assert done.returncode != 0
    assert "lacks a table" in done.stdout + done.stderr


def test_unknown_parameter_fails(binary, tmp_path):
    done, _ = record(binary, tmp_path, lines({**IDEAL, "bandwidth_hz": 1e8}))
    assert done.returncode != 0
    assert "unknown parameter" in done.stdout + done.stderr


def test_transfer_with_a_kick_column_fails(binary, tmp_path):
    text = lines(IDEAL, tables=("s1", "static"))
    text += "".join(f"transfer {level:.4f} 0 0\n" for level in np.linspace(-1, 1, 17))
    done, _ = record(binary, tmp_path, text)
    assert done.returncode != 0
    assert "rousha:" in done.stdout + done.stderr
