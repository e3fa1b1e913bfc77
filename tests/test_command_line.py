# ---------------------------------------------------------------
# test_command_line.py  rousha_measure command line tests
# ---------------------------------------------------------------

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE_LINE = re.compile(r"^([a-z_]+) = (\S+)$")


def run(wave, *extra):
    command = [
        sys.executable, "-m", "rousha_measure", "sine",
        "--wave", str(CASES / wave),
        "--clock", "v(p1n)", "--plus", "v(outp)", "--minus", "v(outn)",
        "--points", "128", "--cycles", "7", "--skip", "4", "--amplitude", "1.0",
        *extra,
    ]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(stdout):
    parsed = {}
    for line in stdout.splitlines():
        match = FIGURE_LINE.match(line)
        assert match, f"not a figure line: {line!r}"
        parsed[match.group(1)] = float(match.group(2))
    return parsed


def test_full_sine_figures():
    result = run(
        "hold_reset.txt",
        "--supply", "i(vdd)", "--vcm", "1.65",
        "--kept-plus", "v(keptp)", "--kept-minus", "v(keptn)",
        "--window", "v(p1n)", "v(p1nb)", "v(p1d)", "v(p1db)",
        "--transfer", "v(transfer)", "v(handback)",
    )

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == [
        "thd_dbc", "gain_db", "sfdr_dbc", "sinad_db", "enob_bits",
        "out_thd_dbc", "out_gain_db", "out_sfdr_dbc", "out_sinad_db", "out_enob_bits",
        "kept_error_mv", "kept_read_ps", "kept_window_ps", "cm_error_mv", "idd_ma",
    ]
    assert abs(values["cm_error_mv"]) < 0.01
    assert values["idd_ma"] == pytest.approx(2.5, abs=1e-4)

    # the kept record (0.97 V, h3 -60 dBc) is read on the transfer phase,
    # the SHA output (0.995 V, h2 -80, h3 -70 dBc) at the p1n edge
    assert values["thd_dbc"] == pytest.approx(-60.0, abs=0.05)
    assert values["gain_db"] == pytest.approx(20 * math.log10(0.97), abs=0.001)
    assert values["sfdr_dbc"] == pytest.approx(60.0, abs=0.05)
    assert values["sinad_db"] == pytest.approx(60.0, abs=0.05)
    thd = 10 * math.log10(1e-8 + 1e-7)
    assert values["out_thd_dbc"] == pytest.approx(thd, abs=0.05)
    assert values["out_gain_db"] == pytest.approx(20 * math.log10(0.995), abs=0.001)
    assert values["out_sfdr_dbc"] == pytest.approx(70.0, abs=0.05)
    assert values["out_enob_bits"] == pytest.approx((-thd - 1.76) / 6.02, abs=0.01)
    assert 20 < values["kept_error_mv"] < 30
    assert values["kept_read_ps"] == pytest.approx(14550.0, abs=1.0)
    assert values["kept_window_ps"] == pytest.approx(2200.0, abs=1.0)


def test_defaults_print_spectrum_figures_only():
    result = run("hold_reset.txt", "--edge", "falling", "--threshold", "1.65")

    assert result.returncode == 0, result.stderr
    assert list(figures(result.stdout)) == [
        "thd_dbc", "gain_db", "sfdr_dbc", "sinad_db", "enob_bits",
    ]


def test_branch_alias_of_supply_column():
    result = run("hold_reset.txt", "--supply", "vdd#branch")

    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["idd_ma"] == pytest.approx(2.5, abs=1e-4)


def test_rising_edge_is_refused():
    result = run("hold_reset.txt", "--edge", "rising")

    assert result.returncode == 1
    assert result.stdout == ""
    assert "no held signal" in result.stderr


def test_settled_wrong_common_mode_is_printed_with_the_record():
    # settled 50 mV from vcm: a valid record, whose error a row judges
    result = run("hold_reset.txt", "--vcm", "1.70")

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["cm_error_mv"] == pytest.approx(-50.0, abs=0.1)
    assert values["thd_dbc"] == pytest.approx(10 * math.log10(1e-8 + 1e-7), abs=0.05)


def test_moving_common_mode_voids_record():
    result = run("hold_drift.txt", "--vcm", "1.65")

    assert result.returncode == 1
    values = figures(result.stdout)
    assert list(values) == ["cm_error_mv", "cm_drift_mv"]
    assert values["cm_error_mv"] > 10.0
    assert values["cm_drift_mv"] < -1.0
    assert "settle-in has not settled" in result.stderr


@pytest.mark.parametrize(
    "wave, message",
    [
        ("truncated.txt", "only 60 falling edges"),
        ("garbled_field.txt", "garbled_field.txt:7:"),
        ("garbled_count.txt", "garbled_count.txt:7:"),
        ("nothere.txt", "nothere.txt: no such"),
    ],
)
def test_bad_waveform_exits_1(wave, message):
    result = run(wave)

    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


@pytest.mark.parametrize(
    "extra, message",
    [
        (("--plus", "v(nothere)"), "no column 'v(nothere)'"),
        (("--kept-plus", "v(keptp)"), "go together"),
        (("--kept-plus", "v(keptp)", "--kept-minus", "v(keptn)",
          "--window", "v(p1n)", "v(p1nb)", "v(p1d)", "v(p1db)"), "go together"),
        (("--points", "x"), "invalid int value"),
        (("--cycles", "8"), "not coherent"),
    ],
)
def test_bad_options_exit_1(extra, message):
    result = run("hold_reset.txt", *extra)

    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr
