# ---------------------------------------------------------------
# test_characterise.py  model fits against known curves
# ---------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402

# op-amp: input = offset + out/A + k out^3
OFFSET  = 0.35e-3
OPEN    = 2000.0
CUBIC   = 2e-4
BETA    = 0.43
OUTPUTS = np.round(np.linspace(-1.3, 1.3, 131), 10)


def swept_curve(offset=OFFSET, cubic=CUBIC):
    single = offset + OUTPUTS / OPEN + cubic * OUTPUTS**3
    common = 1.5 + 1e-3 * OUTPUTS**2
    return OUTPUTS, single, common


def linear_table(gain=OPEN):
    return np.column_stack([OUTPUTS, OUTPUTS / gain])


def test_static_figures_give_offset_gains_and_common_mode_shift():
    figures = characterise.static_figures(*swept_curve())
    assert figures["opamp_offset_mv"] == pytest.approx(0.35, abs=1e-9)
    assert figures["opamp_gain_db"] == pytest.approx(20 * math.log10(OPEN), abs=0.01)

    # smallest slope at the swing's ends, 1/(1/A + 3k)
    assert figures["opamp_gain_edge_db"] == pytest.approx(-20 * math.log10(1 / OPEN + 3 * CUBIC), abs=0.01)
    assert figures["static_cm_shift_mv"] == pytest.approx(1.0, abs=1e-9)

    # the table has the offset taken out
    table = figures["table"]
    assert np.allclose(table[:, 1], OUTPUTS / OPEN + CUBIC * OUTPUTS**3, atol=1e-15, rtol=0)


def test_static_offset_keeps_its_sign():
    figures = characterise.static_figures(*swept_curve(offset=-0.35e-3))
    assert figures["opamp_offset_mv"] == pytest.approx(-0.35, abs=1e-9)


def test_non_monotonic_static_curve_fails():
    output, single, common = swept_curve()
    output = output.copy()
    output[70], output[71] = output[71], output[70]
    with pytest.raises(SystemExit, match="not monotonic"):
        characterise.static_figures(output, single, common)


def test_static_solution_of_a_linear_curve():
    # v = goal - v/(A beta), so v = goal/(1 + 1/(A beta))
    goal = np.linspace(-1, 1, 9)
    value = characterise.static_solution(goal, linear_table(), BETA)
    assert np.allclose(value, goal / (1 + 1 / (OPEN * BETA)), atol=1e-12, rtol=0)


def test_static_solution_of_a_cubic_curve():
    goal = np.linspace(-1, 1, 9)
    table = np.column_stack([OUTPUTS, OUTPUTS / OPEN + CUBIC * OUTPUTS**3])
    value = characterise.static_solution(goal, table, BETA)
    error = value + np.interp(value, table[:, 0], table[:, 1]) / BETA - goal
    assert np.max(np.abs(error)) < 1e-12
    assert np.all(np.abs(value) < np.abs(goal) + 1e-15)


def test_ramp_fit_gives_gain_and_residual():
    # kept = (g x + r(x))/(1 + 1/T) with r orthogonal to x over the ramp,
    # so the fit must return g and r/(1 + 1/T)
    levels = np.round(np.linspace(-1, 1, 17), 4)
    gain = 1.0021
    kappa = np.sum(levels**4) / np.sum(levels**2)
    residual = 0.2e-3 + 0.15e-3 * (levels**3 - kappa * levels)
    closed = 1 + 1 / (OPEN * BETA)
    ramp = np.column_stack([levels, (gain * levels + residual) / closed])

    held_gain, fitted_gain, fitted_residual = characterise.ramp_fit(ramp, linear_table(), BETA,
                                                                    20 * math.log10(OPEN))
    assert held_gain == pytest.approx(gain / closed, rel=1e-9)
    assert fitted_gain == pytest.approx(gain, rel=1e-9)
    assert np.allclose(fitted_residual, residual / closed, atol=1e-12, rtol=0)


def test_ramp_fit_follows_a_sign_flip():
    levels = np.round(np.linspace(-1, 1, 17), 4)
    closed = 1 + 1 / (OPEN * BETA)
    ramp = np.column_stack([levels, -levels / closed])
    _, fitted_gain, fitted_residual = characterise.ramp_fit(ramp, linear_table(), BETA, 20 * math.log10(OPEN))
    assert fitted_gain == pytest.approx(-1.0, rel=1e-9)
    assert np.max(np.abs(fitted_residual)) < 1e-12


def memory_ramps(transfer, memory, step=0.125):
    """Rising and falling ramps of kept = s + m (previous - s), each level
    after the kept value of the level one step below or above it."""
    levels = np.round(np.linspace(-1, 1, 17), 4)

    def kept(level, previous):
        return transfer(level) + memory(level) * (previous - transfer(level))

    rows = []
    for level in levels:
        below = kept(level - step, transfer(level - step))
        above = kept(level + step, transfer(level + step))
        rows.append([level, kept(level, below), below, kept(level, above), above])
    return np.array(rows)


def test_memory_fit_parts_transfer_from_memory():
    transfer = lambda v: 0.998 * v + 0.1e-3 * v**3 + 30e-6
    memory = lambda v: 166e-6 - 11e-6 * v + 108e-6 * v**2
    fitted, parts = characterise.memory_fit(memory_ramps(transfer, memory), 20e-6)
    levels = fitted[:, 0]
    assert np.allclose(fitted[:, 1], transfer(levels), atol=1e-12, rtol=0)
    assert np.allclose(parts[:, 1], memory(levels) - 20e-6, atol=1e-12, rtol=0)


def test_memory_fit_refuses_ramps_in_the_wrong_order():
    ramp = memory_ramps(lambda v: v, lambda v: 1e-4)
    swapped = ramp[:, [0, 3, 4, 1, 2]]
    with pytest.raises(SystemExit, match="falling-ramp level"):
        characterise.memory_fit(swapped, 0.0)
