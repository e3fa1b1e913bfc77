# ---------------------------------------------------------------
# test_startup.py  start-up time from sampled waveforms
# ---------------------------------------------------------------

import numpy as np
import pytest

from rousha_measure import MeasurementError, SettleError
from rousha_measure.startup import measure_startup, settle_time


def startup_columns(tail_tau, common_tau, held_tau=0.1e-6, stop=6e-6, held_final=0.2e-3, tail_final=1e-3,
                    common_final=1.5, driven=0.5):
    time = np.arange(0, stop, 0.1e-9)
    clock = np.where((time % 50e-9) < 25e-9, 3.3, 0.0)
    tail = -tail_final * (1 - np.exp(-time / tail_tau))
    common = common_final + 0.8 * np.exp(-time / common_tau)
    held = held_final + 0.5 * np.exp(-time / held_tau)
    ramp = np.minimum(time / 1e-6, 1.0)
    return {"time": time, "p1n": clock, "outp": common + held / 2, "outn": common - held / 2, "itail": tail,
            "inp": ramp * (1.5 + driven / 2), "inn": ramp * (1.5 - driven / 2)}


def finals(columns, reference=1e-3):
    return measure_startup(columns, "p1n", "outp", "outn", "itail", 1.5, input_plus="inp", input_minus="inn",
                           reference_tail=reference)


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


def test_final_values_against_input_reference_and_vcm():
    figures = finals(startup_columns(0.2e-6, 0.3e-6, held_final=0.9968 * 0.5, common_final=1.5021),
                     reference=1.02e-3)
    assert figures["held_ratio"] == pytest.approx(0.9968, abs=1e-9)
    assert figures["input_mv"] == pytest.approx(500.0, abs=1e-9)
    assert figures["held_mv"] == pytest.approx(498.4, abs=1e-6)
    assert figures["tail_op_ua"] == pytest.approx(1020.0, rel=1e-12)
    assert figures["tail_error_pct"] == pytest.approx(100 * (1.0 - 1.02) / 1.02, abs=1e-6)
    assert figures["cm_error_mv"] == pytest.approx(2.1, abs=1e-4)


def test_swapped_input_gives_a_negative_ratio():
    figures = finals(startup_columns(0.2e-6, 0.3e-6, held_final=-0.9968 * 0.5))
    assert figures["held_ratio"] == pytest.approx(-0.9968, abs=1e-9)
    assert figures["time_us"] < 2.0

    reversed_drive = finals(startup_columns(0.2e-6, 0.3e-6, held_final=0.9968 * 0.5, driven=-0.5))
    assert reversed_drive["held_ratio"] == pytest.approx(-0.9968, abs=1e-9)


def test_dead_op_amp_keeps_its_final_values():
    # no tail current, so no start-up time, but every final value is printed
    columns = startup_columns(0.2e-6, 0.3e-6, held_final=1e-3, tail_final=0.0)
    with pytest.raises(SettleError, match="tail current ends at zero") as caught:
        finals(columns)
    figures = caught.value.figures
    assert figures["tail_error_pct"] == pytest.approx(-100.0, abs=1e-9)
    assert figures["held_ratio"] == pytest.approx(2e-3, abs=1e-9)
    assert figures["cm_error_mv"] == pytest.approx(0.0, abs=1e-4)
    assert "time_us" not in figures


def test_common_mode_still_moving_keeps_its_final_values():
    with pytest.raises(SettleError, match="still outside") as caught:
        finals(startup_columns(0.2e-6, 5e-6))
    assert caught.value.figures["held_ratio"] == pytest.approx(0.2e-3 / 0.5, abs=1e-9)


def test_reference_and_input_faults_are_refused():
    columns = startup_columns(0.2e-6, 0.3e-6)
    with pytest.raises(SettleError, match="not positive") as caught:
        finals(columns, reference=0.0)
    assert "tail_error_pct" not in caught.value.figures
    assert caught.value.figures["held_ratio"] == pytest.approx(0.2e-3 / 0.5, abs=1e-9)
    with pytest.raises(MeasurementError, match="too small"):
        finals(startup_columns(0.2e-6, 0.3e-6, driven=0.0))
    with pytest.raises(MeasurementError, match="both input columns"):
        measure_startup(columns, "p1n", "outp", "outn", "itail", 1.5, input_plus="inp")
    with pytest.raises(MeasurementError, match="no column"):
        measure_startup(columns, "p1n", "outp", "outn", "itail", 1.5, input_plus="inp", input_minus="vin")


def test_command_line_gives_the_final_values(tmp_path):
    import subprocess
    import sys
    from pathlib import Path

    columns = startup_columns(0.2e-6, 0.2e-6, stop=2e-6)
    names = ["p1n", "outp", "outn", "itail", "inp", "inn"]
    table = np.column_stack([columns["time"]] + [columns[name] for name in names])[::10]
    wave = tmp_path / "startup.txt"
    np.savetxt(wave, table, header=" ".join(["time"] + names), comments="")
    command = [sys.executable, "-m", "rousha_measure", "startup", "--wave", str(wave), "--clock", "p1n",
               "--plus", "outp", "--minus", "outn", "--tail", "itail", "--vcm", "1.5",
               "--input", "inp", "inn", "--reference-tail", "0.9e-3"]
    done = subprocess.run(command, cwd=Path(__file__).resolve().parent.parent, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(figures["held_ratio"]) == pytest.approx(0.2e-3 / 0.5, rel=1e-3)
    assert float(figures["tail_error_pct"]) == pytest.approx(100 / 9, rel=1e-3)
