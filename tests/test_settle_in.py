# ---------------------------------------------------------------
# test_settle_in.py  common-mode settle-in check of a sine record
# ---------------------------------------------------------------

import numpy as np
import pytest

from rousha_measure import MeasurementError, SettleError, SineSetup, measure_sine
from rousha_measure.sine import CM_DRIFT_MV, common_mode_drift_mv

POINTS = 128
CYCLES = 7
SKIP   = 4
PERIOD = 50e-9
VCM    = 1.5


def held_columns(common):
    """Outputs held through each period, a clock high for the first half."""
    index = np.arange(SKIP + POINTS + 1)
    differential = np.sin(2 * np.pi * CYCLES * (index - SKIP) / POINTS + 0.4)
    time = np.concatenate([index * PERIOD, index * PERIOD + 0.5 * PERIOD, index * PERIOD + 0.6 * PERIOD])
    order = np.argsort(time)
    clock = np.concatenate([np.full(index.size, 3.3), np.full(index.size, 3.3), np.zeros(index.size)])
    # held value from just before the falling edge of each period until the next period
    level = np.concatenate([differential, differential, differential])
    middle = np.concatenate([common(index), common(index), common(index)])
    return {
        "time": time[order],
        "p1n": clock[order],
        "outp": (middle + level / 2)[order],
        "outn": (middle - level / 2)[order],
    }


def setup():
    return SineSetup(clock="p1n", plus="outp", minus="outn", points=POINTS, cycles=CYCLES,
                     skip=SKIP, amplitude=1.0, vcm=VCM)


def record_common(offset=0.0, ripple=0.0, drift=None):
    def common(index):
        phase = 2 * np.pi * CYCLES * (index - SKIP) / POINTS + 0.4
        value = VCM + offset + ripple * np.cos(2 * phase + 0.3)
        if drift is not None:
            value = value + drift(index)
        return value
    return common


def record_phase():
    return 2 * np.pi * CYCLES * np.arange(POINTS) / POINTS + 0.4


def test_common_mode_following_the_signal_is_no_drift():
    # fundamental, as a single-ended drive gives, and the even harmonics
    # of a fully differential circuit
    phase = record_phase()
    common = VCM + 0.035 + 2e-3 * np.sin(phase + 1.1) + 0.013 * np.cos(2 * phase + 0.3) + 1e-3 * np.sin(9 * phase)
    assert common_mode_drift_mv(common, common, CYCLES) == pytest.approx(0.0, abs=1e-9)


def test_step_between_halves_reads_its_size():
    phase = record_phase()
    ripple = 2e-3 * np.sin(phase) + 5e-3 * np.cos(2 * phase)
    for step in (3e-3, -3e-3):
        common = VCM + ripple + step * (np.arange(POINTS) >= POINTS // 2)
        assert common_mode_drift_mv(common, common, CYCLES) == pytest.approx(1e3 * step, abs=1e-9)


def test_drift_uses_both_outputs():
    plus = VCM + 2e-3 * (np.arange(POINTS) >= POINTS // 2)
    minus = np.full(POINTS, VCM)
    assert common_mode_drift_mv(plus, minus, CYCLES) == pytest.approx(1.0, abs=1e-9)


def test_settled_offset_record_is_kept_and_its_error_printed():
    figures = measure_sine(held_columns(record_common(offset=0.0446, ripple=0.013)), setup())
    assert figures["cm_error_mv"] == pytest.approx(1e3 * (0.0446 + 0.013 * np.cos(2 * 0.4 + 0.3)), abs=1e-6)
    assert figures["gain_db"] == pytest.approx(0.0, abs=1e-6)
    assert "cm_drift_mv" not in figures


def test_drifting_record_is_refused_with_its_figures():
    drift = record_common(drift=lambda index: 0.030 * np.exp(-index / 60))
    with pytest.raises(SettleError, match="settle-in has not settled") as caught:
        measure_sine(held_columns(drift), setup())
    assert caught.value.figures["cm_error_mv"] == pytest.approx(1e3 * 0.030 * np.exp(-SKIP / 60), abs=1e-6)
    assert caught.value.figures["cm_drift_mv"] < -CM_DRIFT_MV


def test_small_drift_is_kept_in_either_direction():
    for sign in (1, -1):
        drift = record_common(drift=lambda index: sign * 1.5e-3 * (index - SKIP) / (POINTS - 1))
        figures = measure_sine(held_columns(drift), setup())
        assert abs(figures["cm_error_mv"]) < 1e-6


def test_one_sample_has_no_drift():
    with pytest.raises(MeasurementError):
        common_mode_drift_mv([VCM], [VCM], CYCLES)
