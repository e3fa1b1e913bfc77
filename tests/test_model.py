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


def lines(scalars, static=lambda v: v * 1e-9, residual=lambda v: 0.0, memory=lambda v: 0.0,
          tables=("s1", "static", "transfer", "memory")):
    text = [f"{name} {value}" for name, value in scalars.items()]
    if "s1" in tables:
        text += [f"s1 {level:.3f} 1 3.3e-12 1 3.3e-12" for level in np.linspace(0.9, 2.1, 25)]
    if "static" in tables:
        text += [f"static {out:.4f} {static(out):.9e}" for out in np.linspace(-1.3, 1.3, 131)]
    if "transfer" in tables:
        text += [f"transfer {level:.4f} {residual(level):.9e}" for level in np.linspace(-1, 1, 41)]
    if "memory" in tables:
        text += [f"memory {level:.4f} {memory(level):.9e}" for level in np.linspace(-1, 1, 41)]
    return "\n".join(text) + "\n"


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    return model.build(tmp_path_factory.mktemp("model"))


# The model's own step, and the tracking time constant of the flat S1 in lines()
MODEL_STEP = 10e-12
TRACK_TAU  = (50 + 1) * 3.3e-12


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


def held_record(binary, tmp_path, text):
    done, held = record(binary, tmp_path, text)
    assert done.returncode == 0, done.stdout + done.stderr
    data = np.loadtxt(held, ndmin=2)
    return data[:, 0], data[:, 1]


def sampled_input(kept_at, scalars):
    """The differential input at each sample's p2e edge, behind the S1 tracking lag."""
    frozen_at = kept_at - (25e-9 + 1e-12 * (scalars["delay_p1n_ps"] - scalars["delay_p2e_ps"]))
    return np.sin(2 * math.pi * CYCLES * 20e6 / POINTS * (frozen_at - TRACK_TAU))


def test_held_value_is_the_input_at_the_p2e_edge(binary, tmp_path):
    # same sign and instant as the input: a flipped sign or a sample taken
    # at another edge misses by far more than 10 uV
    kept_at, held = held_record(binary, tmp_path, lines(IDEAL))
    assert np.max(np.abs(held - sampled_input(kept_at, IDEAL))) < 10e-6


def test_hold_starts_from_the_kept_value_through_the_share(binary, tmp_path):
    # A slow hold loop leaves exp(-2) of the hold's start in each kept value,
    # and the start is the reset level plus the share of the previous kept
    # value over it.
    hold = 25e-9 + 1e-12 * (IDEAL["delay_p1n_ps"] - IDEAL["delay_p1_ps"])
    scalars = {**IDEAL, "tau_ps": 1e12 * hold / 2, "reset_v": 0.1, "share": 0.6}
    kept_at, held = held_record(binary, tmp_path, lines(scalars))
    settled = sampled_input(kept_at, scalars)[1:]
    start = scalars["reset_v"] + scalars["share"] * (held[:-1] - scalars["reset_v"])
    left = math.exp(-round(hold / MODEL_STEP) * MODEL_STEP / (1e-12 * scalars["tau_ps"]))
    assert np.max(np.abs(held[1:] - (settled + (start - settled) * left))) < 10e-6


def test_static_cubic_gives_its_third_harmonic(binary, tmp_path):
    # v = target - c v^3 / beta, so HD3 = (c / beta) / 4 at 1 V
    c = 4e-3 * IDEAL["beta"]
    figures = spectrum(binary, tmp_path, lines(IDEAL, static=lambda v: c * v**3))
    assert figures.harmonic_dbc[3] == pytest.approx(20 * math.log10(1e-3), abs=0.5)


def test_kept_residual_gives_its_third_harmonic(binary, tmp_path):
    # kept = s + c s^3 with Cs/Cf of one, so HD3 = c/4 at 1 V
    figures = spectrum(binary, tmp_path, lines(IDEAL, residual=lambda v: 4e-3 * v**3))
    assert figures.harmonic_dbc[3] == pytest.approx(20 * math.log10(1e-3), abs=0.5)


def test_memory_keeps_its_part_of_the_previous_value(binary, tmp_path):
    # kept = s + m (previous kept - s) with m = 0.01 at every level
    kept_at, held = held_record(binary, tmp_path, lines(IDEAL, memory=lambda v: 0.01))
    settled = sampled_input(kept_at, IDEAL)[1:]
    assert np.max(np.abs(held[1:] - (settled + 0.01 * (held[:-1] - settled)))) < 10e-6


def test_even_memory_gives_its_third_harmonic(binary, tmp_path):
    # m = c v^2 keeps c x^2 (x_prev - x) of a sine x = sin(wn), a lag whose
    # third harmonic is c 2 sin(w/2) / 4 at 1 V, w = 2 pi 7/128
    c = 1e-3
    figures = spectrum(binary, tmp_path, lines(IDEAL, memory=lambda v: c * v**2))
    third = c * 2 * math.sin(math.pi * CYCLES / POINTS) / 4
    assert figures.harmonic_dbc[3] == pytest.approx(20 * math.log10(third), abs=0.3)


def test_noise_draw_sets_sinad(binary, tmp_path):
    figures = spectrum(binary, tmp_path, lines({**IDEAL, "noise_vrms": 1e-3}))
    assert figures.sinad_db == pytest.approx(20 * math.log10(math.sqrt(0.5) / 1e-3), abs=1.5)


def test_slew_limit_distorts(binary, tmp_path):
    figures = spectrum(binary, tmp_path, lines({**IDEAL, "slew_v_per_us": 10}))
    assert figures.thd_dbc > -60


def test_missing_table_fails(binary, tmp_path):
    done, _ = record(binary, tmp_path, lines(IDEAL, tables=("s1", "static", "transfer")))
    assert done.returncode != 0
    assert "lacks a table" in done.stdout + done.stderr


def test_unknown_parameter_fails(binary, tmp_path):
    done, _ = record(binary, tmp_path, lines({**IDEAL, "bandwidth_hz": 1e8}))
    assert done.returncode != 0
    assert "unknown parameter" in done.stdout + done.stderr


def test_transfer_with_a_kick_column_fails(binary, tmp_path):
    text = lines(IDEAL, tables=("s1", "static", "memory"))
    text += "".join(f"transfer {level:.4f} 0 0\n" for level in np.linspace(-1, 1, 17))
    done, _ = record(binary, tmp_path, text)
    assert done.returncode != 0
    assert "rousha:" in done.stdout + done.stderr


# ---------------------------------------------------------------- the sine bench's record
HEADER = "* tt\n.lib models.lib mos_tt\n.option seed=1 reltol=1e-4\n.temp 27\n"
CELLS  = ".subckt sha_core a b\n.ends\n"


def sign_off_run(root, corner="tt", post="thd_dbc = -98.7\n", sine_header=HEADER, sine_cells=CELLS):
    """The folders that a sign-off run leaves: spec/sine/CORNER finished
    with its files, spec/model/CORNER with this bench's header and cells."""
    sine = root / "spec" / "sine" / corner
    here = root / "spec" / "model" / corner
    sine.mkdir(parents=True)
    here.mkdir(parents=True)
    (sine / "sine.txt").write_text("time p1n\n0 0\n")
    (sine / "post.log").write_text(post)
    (sine / "run.sp").write_text("* run at tt\n" + sine_header.split("\n", 1)[1] + ".include cells.spice\n")
    (sine / "cells.spice").write_text("* The cells of bench sine\n" + sine_cells)
    (here / "header.spice").write_text(HEADER)
    (here / "cells.spice").write_text("* The cells of bench model\n" + CELLS)
    return here


def record_of(here):
    return model.sine_bench_record(here, here / "header.spice", here / "cells.spice")


def test_sine_record_is_read_from_the_same_run(tmp_path):
    here = sign_off_run(tmp_path)
    assert record_of(here) == tmp_path / "spec" / "sine" / "tt" / "sine.txt"


def test_sine_record_is_not_read_before_its_post_has_printed(tmp_path):
    assert record_of(sign_off_run(tmp_path, post="")) is None


def test_sine_record_is_not_read_from_other_cells(tmp_path):
    assert record_of(sign_off_run(tmp_path, sine_cells=CELLS + "cwire a 0 1f\n")) is None


def test_sine_record_is_not_read_from_another_header(tmp_path):
    assert record_of(sign_off_run(tmp_path, sine_header=HEADER.replace("mos_tt", "mos_ss"))) is None


def test_sine_record_is_not_read_from_another_corner(tmp_path):
    here = sign_off_run(tmp_path)
    other = tmp_path / "spec" / "model" / "ff_3v6_85"
    shutil.copytree(here, other)
    assert record_of(other) is None


def test_sine_record_is_not_read_outside_a_model_folder(tmp_path):
    here = sign_off_run(tmp_path)
    single = tmp_path / "alone" / "tt"
    shutil.copytree(here, single)
    assert record_of(single) is None
