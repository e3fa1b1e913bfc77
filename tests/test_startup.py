# ---------------------------------------------------------------
# test_startup.py  start-up time from sampled waveforms
# ---------------------------------------------------------------

import numpy as np
import pytest

from rousha_measure import MeasurementError
from rousha_measure.startup import measure_startup, settle_time


def startup_columns(tail_tau, common_tau, held_tau=0.1e-6, stop=6e-6):
    time = np.arange(0, stop, 0.1e-9)
    clock = np.where((time % 50e-9) < 25e-9, 3.3, 0.0)
    tail = -1e-3 * (1 - np.exp(-time / tail_tau))
    common = 1.5 + 0.8 * np.exp(-time / common_tau)
    held = 0.2e-3 + 0.5 * np.exp(-time / held_tau)
    return {"time": time, "p1n": clock, "outp": common + held / 2, "outn": common - held / 2, "itail": tail}


def test_settle_time_is_the_last_exit_from_the_band():
    instants = np.arange(10.0)
    values = np.array([5, 0, 0, 3, 0.5, 0.1, 0, 0, 0, 0])
    assert settle_time(instants, values, 0.0, 0.2) == 5.0
    assert settle_time(instants, np.zeros(10), 0.0, 0.2) == 0.0


def test_still_moving_at_the_end_is_refused():
    with pytest.raises(MeasurementError, match="still outside"):
        settle_time(np.arange(5.0), [5, 4, 3, 2, 1], 0.0, 0.2)


def test_slower_of_tail_and_common_mode_sets_the_time():
    # tail within 5% after 3 tau, common mode within 20 mV after ln(40) tau
    figures = measure_startup(startup_columns(0.2e-6, 0.5e-6), "p1n", "outp", "outn", "itail", 1.5)
    assert figures["tail_time_us"] == pytest.approx(0.2 * np.log(20), abs=0.06)
    assert figures["cm_time_us"] == pytest.approx(0.5 * np.log(40), abs=0.06)
    assert figures["time_us"] == figures["cm_time_us"]
    assert figures["tail_ua"] == pytest.approx(1000, rel=1e-3)

    swapped = measure_startup(startup_columns(0.8e-6, 0.1e-6), "p1n", "outp", "outn", "itail", 1.5)
    assert swapped["time_us"] == swapped["tail_time_us"]
    assert swapped["tail_time_us"] == pytest.approx(0.8 * np.log(20), abs=0.06)


def test_held_differential_output_can_set_the_time():
    # within 1 mV of its final value after ln(500) tau
    figures = measure_startup(startup_columns(0.2e-6, 0.2e-6, held_tau=0.4e-6), "p1n", "outp", "outn", "itail", 1.5)
    assert figures["held_time_us"] == pytest.approx(0.4 * np.log(500), abs=0.06)
    assert figures["time_us"] == figures["held_time_us"]
    assert figures["held_mv"] == pytest.approx(0.2, abs=1e-3)


def test_too_short_a_run_is_refused():
    with pytest.raises(MeasurementError):
        measure_startup(startup_columns(0.2e-6, 0.5e-6, stop=0.2e-6), "p1n", "outp", "outn", "itail", 1.5)
    with pytest.raises(MeasurementError, match="still outside"):
        measure_startup(startup_columns(0.2e-6, 5e-6), "p1n", "outp", "outn", "itail", 1.5)
    with pytest.raises(MeasurementError, match="still outside"):
        measure_startup(startup_columns(0.2e-6, 0.2e-6, held_tau=2e-6), "p1n", "outp", "outn", "itail", 1.5)
