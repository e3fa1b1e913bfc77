#!/usr/bin/env python3
# ---------------------------------------------------------------
# make_cases.py  writes the generated measurement test inputs
# ---------------------------------------------------------------

from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
ORIGIN = "# Written by tests/cases/make_cases.py"

# ---------------------------------------------------------------
# Bench timing and levels
# ---------------------------------------------------------------
SAMPLE_RATE   = 20e6
PERIOD        = 1.0 / SAMPLE_RATE
CLOCK_EDGE    = 1e-9
HOLD          = 25e-9
RAMP          = 12e-9
RETURN        = 5e-9
RELEASE_GAP   = 2e-9
TRANSFER_AT   = 32e-9
TRANSFER_FOR  = 8e-9
HANDBACK_FOR  = 5e-9
CONTROL_EDGE  = 0.5e-9
FIRST_RISE    = 10e-9
VDD           = 3.3
VCM           = 1.65
CM_STEP       = 0.06
CM_TAU        = 25e-9
CM_DRIFT_TAU  = 3e-6
IDD_LOW       = 2.0e-3
IDD_SWING     = 1.0e-3
SKIP          = 4


def main():
    write_records()
    write_hold_reset()
    write_faulty()


# ---------------------------------------------------------------
# Sampled records
# ---------------------------------------------------------------

def tone(points, cycles, amplitude, harmonics=(), offset=0.0):
    """Sine with harmonics given as (order, dBc, phase)."""
    phase = 2 * np.pi * cycles * np.arange(points) / points + 0.4
    wave = offset + amplitude * np.sin(phase)
    for order, level_dbc, shift in harmonics:
        wave += amplitude * 10 ** (level_dbc / 20) * np.sin(order * phase + shift)
    return wave


def noise_at_sinad(points, cycles, amplitude, sinad_db, seed):
    """Noise clear of DC and the fundamental bin, scaled to an exact SINAD."""
    spectrum = np.fft.rfft(np.random.default_rng(seed).standard_normal(points))
    spectrum[[0, cycles]] = 0.0
    noise = np.fft.irfft(spectrum, points)
    target = amplitude**2 / 2 / 10 ** (sinad_db / 10)
    return noise * np.sqrt(target / np.mean(noise**2))


def quantised(wave, bits, full_scale):
    step = 2 * full_scale / 2**bits
    return step * (np.floor(wave / step) + 0.5)


def write_record(name, description, samples):
    time = np.arange(len(samples)) / SAMPLE_RATE
    lines = [f"{ORIGIN}: {description}", "time v(out)"]
    lines += [f"{t:.12e} {v:.12e}" for t, v in zip(time, samples)]
    (HERE / name).write_text("\n".join(lines) + "\n")


def write_records():
    write_record(
        "record_thd60.txt",
        "128 points, 7 cycles, amplitude 1, 0.3 V offset, h2 -75, h3 -60, h5 -70 dBc",
        tone(128, 7, 1.0, [(2, -75, 0.3), (3, -60, 1.1), (5, -70, 2.0)], 0.3),
    )
    write_record(
        "record_thd80.txt",
        "128 points, 7 cycles, amplitude 1, h2 -90, h3 -80, h5 -85 dBc",
        tone(128, 7, 1.0, [(2, -90, 0.7), (3, -80, 2.5), (5, -85, 0.2)]),
    )
    write_record(
        "record_gain.txt",
        "128 points, 7 cycles, amplitude 0.9885, 1.65 V offset",
        tone(128, 7, 0.9885, offset=1.65),
    )
    write_record(
        "record_alias.txt",
        "256 points, 63 cycles, amplitude 1, h2 -85, h3 -70 dBc (h3 folds to bin 67)",
        tone(256, 63, 1.0, [(2, -85, 0.9), (3, -70, 0.5)]),
    )
    write_record(
        "record_noise.txt",
        "512 points, 61 cycles, amplitude 1, noise at exactly 62 dB SINAD",
        tone(512, 61, 1.0) + noise_at_sinad(512, 61, 1.0, 62.0, seed=61),
    )
    step = 2.0 / 2**10
    write_record(
        "record_quantised.txt",
        "1024 points, 127 cycles, ideal 10-bit quantiser, +/-1 V full scale",
        quantised(tone(1024, 127, 1.0 - step / 2), 10, 1.0),
    )


# ---------------------------------------------------------------
# Hold/reset bench waveform
# ---------------------------------------------------------------

def hold_reset_rows(held, kept):
    """Rows of the clocks, differential output and kept-charge reading per period.

    p1n and p1d are high during hold, and p1d falls RELEASE_GAP after p1n
    has fallen. The output ramps from reset (0 V differential) to the held
    sample from the start of the clock rise, stays there through both falls
    and returns to reset afterwards. The transfer control then closes, the
    reading moves from zero to the kept value within its edge and holds it
    through the handback, and returns to zero before the next hold. A read
    between the p1n and p1d edges finds zero.
    """
    low, high = 0.0, VDD
    rows = [(0.0, low, high, low, high, 0.0, 0.0, 0.0, 0.0)]
    for index, (value, reading) in enumerate(zip(held, kept)):
        start = FIRST_RISE + index * PERIOD
        early = value * CLOCK_EDGE / RAMP
        sampled = start + HOLD + CLOCK_EDGE
        released = sampled + RELEASE_GAP
        transfer = start + TRANSFER_AT
        handback = transfer + TRANSFER_FOR + 2 * CONTROL_EDGE
        reset = handback + HANDBACK_FOR + 2 * CONTROL_EDGE
        rows += [
            # time                           p1n   p1nb  p1d   p1db  output transfer handback reading
            (start,                          low,  high, low,  high, 0.0,   0.0, 0.0, 0.0),
            (start + CLOCK_EDGE,             high, low,  high, low,  early, 0.0, 0.0, 0.0),
            (start + RAMP,                   high, low,  high, low,  value, 0.0, 0.0, 0.0),
            (start + HOLD,                   high, low,  high, low,  value, 0.0, 0.0, 0.0),
            (sampled,                        low,  high, high, low,  value, 0.0, 0.0, 0.0),
            (released,                       low,  high, high, low,  value, 0.0, 0.0, 0.0),
            (released + CLOCK_EDGE,          low,  high, low,  high, value, 0.0, 0.0, 0.0),
            (sampled + RETURN,               low,  high, low,  high, 0.0,   0.0, 0.0, 0.0),
            (transfer,                       low,  high, low,  high, 0.0,   0.0, 0.0, 0.0),
            (transfer + CONTROL_EDGE,        low,  high, low,  high, 0.0,   1.0, 0.0, reading),
            (transfer + TRANSFER_FOR,        low,  high, low,  high, 0.0,   1.0, 0.0, reading),
            (transfer + TRANSFER_FOR + CONTROL_EDGE,
                                             low,  high, low,  high, 0.0,   0.0, 0.0, reading),
            (handback,                       low,  high, low,  high, 0.0,   0.0, 0.0, reading),
            (handback + CONTROL_EDGE,        low,  high, low,  high, 0.0,   0.0, 1.0, reading),
            (handback + HANDBACK_FOR,        low,  high, low,  high, 0.0,   0.0, 1.0, reading),
            (handback + HANDBACK_FOR + CONTROL_EDGE,
                                             low,  high, low,  high, 0.0,   0.0, 0.0, reading),
            (reset,                          low,  high, low,  high, 0.0,   0.0, 0.0, reading),
            (reset + CONTROL_EDGE,           low,  high, low,  high, 0.0,   0.0, 0.0, 0.0),
        ]
    rows.append((FIRST_RISE + len(held) * PERIOD, low, high, low, high, 0.0, 0.0, 0.0, 0.0))
    return np.array(rows)


def write_waveform(name, description, periods, with_extras=True, cm_tau=CM_TAU):
    held = np.resize(np.roll(tone(128, 7, 0.995, [(2, -80, 0.6), (3, -70, 1.3)]), SKIP), periods)
    kept = np.resize(np.roll(tone(128, 7, 0.97, [(3, -60, 0.2)]), SKIP), periods)
    rows = hold_reset_rows(held, kept)
    time, clock, clock_b, release, release_b, output, transfer, handback, reading = rows.T

    common = VCM + CM_STEP * np.exp(-time / cm_tau)
    columns = {
        "time": (time, "{:.6e}"),
        "v(p1n)": (clock, "{:.4f}"),
        "v(outp)": (common + output / 2, "{:.8f}"),
        "v(outn)": (common - output / 2, "{:.8f}"),
    }
    if with_extras:
        columns["v(p1nb)"] = (clock_b, "{:.4f}")
        columns["v(p1d)"] = (release, "{:.4f}")
        columns["v(p1db)"] = (release_b, "{:.4f}")
        columns["v(keptp)"] = (reading / 2, "{:.8f}")
        columns["v(keptn)"] = (-reading / 2, "{:.8f}")
        columns["v(transfer)"] = (transfer, "{:.4f}")
        columns["v(handback)"] = (handback, "{:.4f}")
        columns["i(vdd)"] = (-(IDD_LOW + IDD_SWING * clock / VDD), "{:.6e}")

    lines = [f"{ORIGIN}: {description}", " ".join(columns)]
    for row in range(len(time)):
        fields = (form.format(values[row]) for values, form in columns.values())
        lines.append(" ".join(fields))
    (HERE / name).write_text("\n".join(lines) + "\n")


def write_hold_reset():
    write_waveform(
        "hold_reset.txt",
        "hold/reset outputs, 4 settle-in + 128 + 1 periods, "
        "held 0.995 V, h2 -80, h3 -70 dBc, kept 0.97 V, h3 -60 dBc",
        SKIP + 128 + 1,
    )
    write_waveform(
        "hold_drift.txt",
        "hold/reset outputs as hold_reset.txt, common mode still settling "
        "through the record",
        SKIP + 128 + 1,
        cm_tau=CM_DRIFT_TAU,
    )
    write_waveform(
        "truncated.txt",
        "hold/reset outputs cut after 60 periods",
        60,
        with_extras=False,
    )


# ---------------------------------------------------------------
# Faulty files
# ---------------------------------------------------------------

def small_rows():
    time = np.arange(8) * 1e-9
    return [f"{t:.6e} {np.sin(t * 1e9):.6f} {-np.sin(t * 1e9):.6f} -2.000000e-03" for t in time]


def write_faulty():
    header = "time v(a) v(b) i(vdd)"

    # Bad rows replace the fifth data row, which is file line 7
    faults = {
        "garbled_field.txt": ("non-numeric field on line 7", "4.000000e-09 0.5 abc -2.0e-03"),
        "garbled_count.txt": ("three fields on line 7", "4.000000e-09 0.5 -0.5"),
        "time_backwards.txt": ("time steps back on line 7", "2.500000e-09 0.5 -0.5 -2.0e-03"),
    }
    for name, (description, bad_row) in faults.items():
        rows = small_rows()
        rows[4] = bad_row
        lines = [f"{ORIGIN}: {description}", header] + rows
        (HERE / name).write_text("\n".join(lines) + "\n")

    lines = [f"{ORIGIN}: header line without data rows", header]
    (HERE / "header_only.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
