# ---------------------------------------------------------------
# test_measure.py  measurement package tests
# ---------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from rousha_measure import (
    MeasurementError,
    RecordError,
    SamplingError,
    SpectrumError,
    WaveformError,
    analyse,
    clock_edges,
    folded_bin,
    held_samples,
    kept_instants,
    read_waveform,
    transfer_reads,
    validate_record,
    worst,
)

CASES = Path(__file__).resolve().parent / "cases"


def record(name):
    return read_waveform(CASES / name)["v(out)"]


def power_sum_dbc(*levels_dbc):
    return 10 * math.log10(sum(10 ** (level / 10) for level in levels_dbc))


def sine(points, cycles, amplitude=1.0):
    return amplitude * np.sin(2 * np.pi * cycles * np.arange(points) / points + 0.4)


# ---------------------------------------------------------------
# Waveform reader
# ---------------------------------------------------------------

def test_reader_returns_named_columns():
    columns = read_waveform(CASES / "hold_reset.txt")

    assert list(columns) == [
        "time", "v(p1n)", "v(outp)", "v(outn)", "v(p1nb)", "v(p1d)", "v(p1db)",
        "v(keptp)", "v(keptn)", "v(transfer)", "v(handback)", "i(vdd)",
    ]
    assert all(len(values) == 18 * 133 + 2 for values in columns.values())
    assert np.all(np.diff(columns["time"]) > 0)
    assert columns["i(vdd)"][0] == pytest.approx(-2.0e-3)


def test_reader_refuses_missing_file():
    with pytest.raises(WaveformError, match="nothere.txt: no such"):
        read_waveform(CASES / "nothere.txt")


def test_reader_refuses_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")

    with pytest.raises(WaveformError, match="empty.txt: empty"):
        read_waveform(path)


def test_reader_refuses_header_without_rows():
    with pytest.raises(WaveformError, match=r"header_only.txt:2: header but no data"):
        read_waveform(CASES / "header_only.txt")


@pytest.mark.parametrize(
    "name, detail",
    [
        ("garbled_field.txt", r"field 'abc' of column 'v\(b\)'"),
        ("garbled_count.txt", "3 fields, expected 4"),
        ("time_backwards.txt", "time 2.5e-09 is not after the previous time 3e-09"),
    ],
)
def test_reader_names_file_and_line_of_bad_row(name, detail):
    with pytest.raises(WaveformError, match=rf"{name}:7: {detail}"):
        read_waveform(CASES / name)


def test_reader_refuses_repeated_time(tmp_path):
    path = tmp_path / "repeat.txt"
    path.write_text("time v(a)\n0 1\n1e-9 2\n1e-9 3\n")

    with pytest.raises(WaveformError, match="repeat.txt:4:"):
        read_waveform(path)


def test_errors_share_package_base():
    for error in (WaveformError, SamplingError, RecordError, SpectrumError):
        assert issubclass(error, MeasurementError)


# ---------------------------------------------------------------
# Clock edges and held samples
# ---------------------------------------------------------------

def test_held_samples_interpolate_crossing_and_delay():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    clock = np.array([1.0, 1.0, 0.0, 0.0, 1.0])
    signal = 10 * time

    falling = held_samples(time, signal, clock, 0.25, edge="falling")
    delayed = held_samples(time, signal, clock, 0.25, edge="falling", delay=0.5)
    rising = held_samples(time, signal, clock, 0.25, edge="rising")

    assert falling == pytest.approx([17.5])
    assert delayed == pytest.approx([22.5])
    assert rising == pytest.approx([32.5])


def test_clock_edges_of_hold_reset_bench():
    columns = read_waveform(CASES / "hold_reset.txt")

    falling = clock_edges(columns["time"], columns["v(p1n)"], 1.65, "falling")
    rising = clock_edges(columns["time"], columns["v(p1n)"], 1.65, "rising")

    assert len(falling) == len(rising) == 133
    assert falling[0] == pytest.approx(35.5e-9)
    assert rising[0] == pytest.approx(10.5e-9)
    assert np.diff(falling) == pytest.approx(np.full(132, 50e-9))


def test_held_samples_refuse_truncated_record():
    columns = read_waveform(CASES / "truncated.txt")

    with pytest.raises(SamplingError, match="only 60 falling edges"):
        held_samples(columns["time"], columns["v(outp)"], columns["v(p1n)"], 1.65,
                     first=4, count=128)


def test_held_samples_refuse_delay_past_the_end():
    columns = read_waveform(CASES / "truncated.txt")

    with pytest.raises(SamplingError, match="leave the waveform span"):
        held_samples(columns["time"], columns["v(outp)"], columns["v(p1n)"], 1.65,
                     delay=1e-6)


# ---------------------------------------------------------------
# Kept charge: sampling window and transfer read
# ---------------------------------------------------------------

PERIOD = 50e-9
HIGH   = 3.0


def phase(time, rises, falls, edge=0.2e-9):
    """0 V to HIGH, high from each rise to each fall, linear edges."""
    level = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        up = np.clip((time - rise) / edge, 0.0, 1.0)
        down = np.clip((time - fall) / edge, 0.0, 1.0)
        level += up - down
    return HIGH * level


def next_stage(time, p1nb_lag=0.0, p1d_lag=0.5e-9, p1db_lag=None, periods=3):
    """p1n falls at 10 ns in each of three periods, its complements lagging as given."""
    p1db_lag = p1d_lag if p1db_lag is None else p1db_lag
    starts = np.arange(periods) * PERIOD

    def high_from(lag):
        return phase(time, starts - 15e-9 + lag, starts + 10e-9 + lag)

    return (high_from(0.0), HIGH - high_from(p1nb_lag), high_from(p1d_lag), HIGH - high_from(p1db_lag))


TIME = np.linspace(0, 3 * PERIOD, 150001)
SAMPLED_AT = np.array([10.1e-9, 60.1e-9])


def test_kept_instants_halfway_between_edges():
    instants, window = kept_instants(TIME, *next_stage(TIME), HIGH, SAMPLED_AT, PERIOD)

    # p1n below 10 % at 10.18 ns, p1d below 90 % at 10.52 ns
    assert instants == pytest.approx(SAMPLED_AT + 0.25e-9, abs=2e-13)
    assert window == pytest.approx([0.34e-9, 0.34e-9], abs=2e-13)


@pytest.mark.parametrize("p1nb_lag, sampled", [(0.1e-9, 10.28e-9), (-0.1e-9, 10.18e-9)])
def test_kept_window_opens_at_the_later_sampling_edge(p1nb_lag, sampled):
    _, window = kept_instants(TIME, *next_stage(TIME, p1nb_lag=p1nb_lag), HIGH, SAMPLED_AT, PERIOD)

    assert window == pytest.approx(10.52e-9 - sampled, abs=2e-13)


@pytest.mark.parametrize("p1d_lag, p1db_lag, released", [
    (0.5e-9, 0.7e-9, 10.52e-9),
    (0.7e-9, 0.5e-9, 10.52e-9),
])
def test_kept_window_closes_at_the_earlier_release_edge(p1d_lag, p1db_lag, released):
    clocks = next_stage(TIME, p1d_lag=p1d_lag, p1db_lag=p1db_lag)

    _, window = kept_instants(TIME, *clocks, HIGH, SAMPLED_AT, PERIOD)

    assert window == pytest.approx(released - 10.18e-9, abs=2e-13)


def test_kept_instants_refuse_overlapping_edges():
    with pytest.raises(SamplingError, match="no instant holds the kept charge alone"):
        kept_instants(TIME, *next_stage(TIME, p1d_lag=0.1e-9), HIGH, SAMPLED_AT, PERIOD)


def test_kept_instants_refuse_a_complement_skewed_past_a_quarter_period():
    clocks = next_stage(TIME, p1db_lag=14e-9)

    with pytest.raises(SamplingError, match="input-switch complement .* more than a quarter period"):
        kept_instants(TIME, *clocks, HIGH, SAMPLED_AT, PERIOD)


@pytest.mark.parametrize("p1d_lag, p1db_lag, name", [
    (-1e-9, -1e-9, "input-switch phase"),
    (0.5e-9, -1e-9, "input-switch complement"),
])
def test_kept_instants_refuse_release_edges_ahead_of_the_sampling_edge(p1d_lag, p1db_lag, name):
    # Searched forward, each early edge finds the next period's
    clocks = next_stage(TIME, p1d_lag=p1d_lag, p1db_lag=p1db_lag)

    with pytest.raises(SamplingError, match=f"{name} .* more than a quarter period"):
        kept_instants(TIME, *clocks, HIGH, SAMPLED_AT, PERIOD)


def test_kept_instants_refuse_a_sampling_complement_ahead_of_its_edge():
    clocks = next_stage(TIME, p1nb_lag=-1e-9)

    with pytest.raises(SamplingError, match="sampling complement .* more than a quarter period"):
        kept_instants(TIME, *clocks, HIGH, SAMPLED_AT, PERIOD)


def controls(time, transfer=(14e-9, 22e-9), handback=(23e-9, 29e-9), periods=3):
    starts = np.arange(periods) * PERIOD
    return [phase(time, starts + on, starts + off, 0.5e-9) / HIGH for on, off in (transfer, handback)]


def test_transfer_read_where_its_control_starts_to_fall():
    reads = transfer_reads(TIME, *next_stage(TIME), controls(TIME), HIGH, SAMPLED_AT)

    assert reads == pytest.approx(SAMPLED_AT - 10.1e-9 + 22.05e-9, abs=2e-13)


@pytest.mark.parametrize("transfer, handback", [
    ((10.6e-9, 22e-9), (23e-9, 29e-9)),
    ((14e-9, 22e-9), (23e-9, 35.2e-9)),
])
def test_transfer_refused_while_a_next_stage_switch_conducts(transfer, handback):
    with pytest.raises(SamplingError, match="while a next-stage switch conducts"):
        transfer_reads(TIME, *next_stage(TIME), controls(TIME, transfer, handback), HIGH, SAMPLED_AT)


def test_transfer_refused_without_a_read_before_the_next_hold():
    late = controls(TIME, periods=1)
    shifted = [np.interp(TIME - PERIOD, TIME, control, left=0.0) for control in late]

    with pytest.raises(SamplingError, match="no transfer read between the sampling edge at 10.100 ns"):
        transfer_reads(TIME, *next_stage(TIME), shifted, HIGH, SAMPLED_AT)


def test_held_samples_refuse_unknown_edge():
    with pytest.raises(SamplingError, match="edge must be"):
        held_samples([0, 1], [0, 1], [0, 1], 0.5, edge="both")


# ---------------------------------------------------------------
# Sampling edge of the hold/reset output
# ---------------------------------------------------------------

def bench_record(edge):
    columns = read_waveform(CASES / "hold_reset.txt")
    output = columns["v(outp)"] - columns["v(outn)"]
    return held_samples(columns["time"], output, columns["v(p1n)"], 1.65,
                        edge=edge, first=4, count=128)


def test_falling_edge_gives_held_sine():
    figures = analyse(bench_record("falling"), 7, input_amplitude=1.0, min_amplitude=0.5)

    assert figures.amplitude == pytest.approx(0.995, abs=1e-5)
    assert figures.gain_db == pytest.approx(20 * math.log10(0.995), abs=0.001)
    assert figures.thd_dbc == pytest.approx(power_sum_dbc(-80, -70), abs=0.05)
    assert figures.harmonic_dbc[3] == pytest.approx(-70, abs=0.05)
    assert figures.harmonic_dbc[2] == pytest.approx(-80, abs=0.05)


def test_rising_edge_reads_reset_and_is_refused():
    samples = bench_record("rising")

    with pytest.raises(RecordError, match="no held signal"):
        validate_record(samples, 128, 7, min_amplitude=0.5)
    with pytest.raises(RecordError, match="no held signal"):
        analyse(samples, 7, input_amplitude=1.0, min_amplitude=0.5)


def test_flat_reset_record_is_refused():
    with pytest.raises(RecordError, match="no held signal"):
        analyse(np.full(128, 0.02), 7)


def test_record_dominated_by_other_tone_is_refused():
    samples = sine(128, 7, 0.1) + sine(128, 20, 1.0)

    with pytest.raises(RecordError, match="AC power"):
        validate_record(samples, 128, 7)


# ---------------------------------------------------------------
# Record validation
# ---------------------------------------------------------------

def test_validation_accepts_coherent_record():
    samples = validate_record(sine(128, 7), 128, 7)

    assert samples.shape == (128,)


@pytest.mark.parametrize(
    "points, cycles, match",
    [
        (127, 7, "holds 128 samples, expected 127"),
        (128, 7.5, "cycles must be an integer"),
        (128, 7.0, "cycles must be an integer"),
        (128, True, "cycles must be an integer"),
        (128, 8, "not coherent"),
        (128, 0, "strictly between"),
        (128, -7, "strictly between"),
        (128, 64, "strictly between"),
    ],
)
def test_validation_refuses_bad_record(points, cycles, match):
    with pytest.raises(RecordError, match=match):
        validate_record(sine(128, 7), points, cycles)


def test_validation_refuses_non_finite_sample():
    samples = sine(128, 7)
    samples[9] = np.nan

    with pytest.raises(RecordError, match="finite"):
        validate_record(samples, 128, 7)


# ---------------------------------------------------------------
# Spectrum figures
# ---------------------------------------------------------------

def test_distortion_at_60_dbc():
    figures = analyse(record("record_thd60.txt"), 7, input_amplitude=1.0)

    assert figures.amplitude == pytest.approx(1.0, abs=1e-6)
    assert figures.thd_dbc == pytest.approx(power_sum_dbc(-75, -60, -70), abs=0.01)
    assert figures.harmonic_dbc[2] == pytest.approx(-75, abs=0.01)
    assert figures.harmonic_dbc[3] == pytest.approx(-60, abs=0.01)
    assert figures.harmonic_dbc[5] == pytest.approx(-70, abs=0.01)
    assert figures.harmonic_bins[3] == 21
    assert figures.gain_db == pytest.approx(0.0, abs=0.001)


def test_distortion_at_80_dbc():
    figures = analyse(record("record_thd80.txt"), 7)

    assert figures.thd_dbc == pytest.approx(power_sum_dbc(-90, -80, -85), abs=0.01)
    assert figures.harmonic_dbc[3] == pytest.approx(-80, abs=0.01)
    assert figures.gain_db is None


def test_sfdr_is_positive_db_below_carrier():
    figures = analyse(record("record_thd60.txt"), 7)

    assert figures.sfdr_dbc == pytest.approx(60.0, abs=0.01)
    assert figures.spur_bin == 21


def test_sinad_of_pure_distortion_equals_thd():
    figures = analyse(record("record_thd60.txt"), 7)

    assert figures.sinad_db == pytest.approx(-figures.thd_dbc, abs=1e-6)
    assert figures.enob_bits == pytest.approx((figures.sinad_db - 1.76) / 6.02)


def test_gain_of_known_amplitude():
    samples = record("record_gain.txt")

    assert analyse(samples, 7, input_amplitude=1.0).gain_db == pytest.approx(
        20 * math.log10(0.9885), abs=0.01
    )
    assert analyse(samples, 7, input_amplitude=0.5).gain_db == pytest.approx(
        20 * math.log10(0.9885 / 0.5), abs=0.01
    )
    assert analyse(samples, 7).amplitude == pytest.approx(0.9885, abs=1e-6)


def test_gain_refuses_zero_input_amplitude():
    with pytest.raises(SpectrumError, match="positive"):
        analyse(record("record_gain.txt"), 7, input_amplitude=0.0)


def test_enob_of_known_noise():
    figures = analyse(record("record_noise.txt"), 61)

    assert figures.sinad_db == pytest.approx(62.0, abs=0.01)
    assert figures.enob_bits == pytest.approx((62.0 - 1.76) / 6.02, abs=0.002)


def test_enob_of_ideal_10_bit_quantiser():
    figures = analyse(record("record_quantised.txt"), 127)

    assert figures.enob_bits == pytest.approx(10.0, abs=0.05)


def test_aliased_harmonic_found_at_folded_bin():
    figures = analyse(record("record_alias.txt"), 63)

    assert figures.harmonic_bins[3] == 67
    assert figures.harmonic_bins[2] == 126
    assert figures.harmonic_dbc[3] == pytest.approx(-70, abs=0.01)
    assert figures.spur_bin == 67
    assert figures.thd_dbc == pytest.approx(power_sum_dbc(-85, -70), abs=0.01)


def test_folded_bin():
    assert folded_bin(3, 63, 256) == 67
    assert folded_bin(2, 63, 256) == 126
    assert folded_bin(3, 7, 128) == 21
    assert folded_bin(2, 32, 64) == 0


def test_harmonic_on_fundamental_is_refused():
    with pytest.raises(SpectrumError, match="harmonic 7 aliases onto the fundamental"):
        analyse(sine(8, 3), 3)


def test_harmonic_on_dc_is_skipped():
    figures = analyse(sine(8, 3), 3, orders=(2, 8))

    assert figures.harmonic_bins == {2: 2}


# ---------------------------------------------------------------
# Worst corner
# ---------------------------------------------------------------

@pytest.mark.parametrize(
    "values",
    [
        {"tt": -70.2, "ss_3v0_m40": -66.5, "ff_3v6_85": -68.0},
        {"ff_3v6_85": -68.0, "ss_3v0_m40": -66.5, "tt": -70.2},
    ],
)
def test_worst_dbc_is_largest(values):
    assert worst(values, "lower") == ("ss_3v0_m40", -66.5)


@pytest.mark.parametrize(
    "values",
    [
        {"tt": 10.8, "ss_3v0_85": 10.4, "ff_3v6_85": 10.6},
        {"ff_3v6_85": 10.6, "ss_3v0_85": 10.4, "tt": 10.8},
    ],
)
def test_worst_bits_is_smallest(values):
    assert worst(values, "higher") == ("ss_3v0_85", 10.4)


@pytest.mark.parametrize(
    "values, better",
    [
        ({}, "lower"),
        ({"tt": -70.0, "ss_3v0_85": math.nan}, "lower"),
        ({"tt": 10.5, "ss_3v0_85": float("nan")}, "higher"),
        ({"tt": 10.5}, "largest"),
    ],
)
def test_worst_refuses_bad_input(values, better):
    with pytest.raises(MeasurementError):
        worst(values, better)
