# ---------------------------------------------------------------
# sampling.py  clock edges and held samples
# ---------------------------------------------------------------

import numpy as np

from .errors import SamplingError

EDGES = ("falling", "rising")


def clock_edges(time, clock, threshold, edge="falling"):
    """Return the interpolated times at which the clock crosses threshold."""
    time = np.asarray(time, dtype=float)
    clock = np.asarray(clock, dtype=float)
    if edge not in EDGES:
        raise SamplingError(f"edge must be one of {', '.join(EDGES)}, not {edge!r}")
    if time.shape != clock.shape or time.ndim != 1:
        raise SamplingError("time and clock must be 1-D arrays of one length")

    above = clock > threshold
    if edge == "falling":
        starts = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        starts = np.flatnonzero(~above[:-1] & above[1:])

    before = clock[starts]
    after = clock[starts + 1]
    fraction = (threshold - before) / (after - before)
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def select_edges(edges, first=0, count=None, edge="falling"):
    """Return edges first .. first+count-1, refusing a short record."""
    if first < 0:
        raise SamplingError(f"first edge must not be negative, got {first}")
    if count is not None and count < 1:
        raise SamplingError(f"record must hold at least one edge, got {count}")
    if count is None:
        count = max(len(edges) - first, 1)
    if first + count > len(edges):
        raise SamplingError(
            f"record needs {edge} edges {first} to {first + count - 1}, "
            f"but the clock has only {len(edges)} {edge} edges"
        )
    return np.asarray(edges[first:first + count], dtype=float)


def sample_at(time, signal, instants):
    """Linearly interpolate signal at instants inside the waveform span."""
    time = np.asarray(time, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise SamplingError(
            f"sample instants {instants.min():.6g} to {instants.max():.6g} s "
            f"leave the waveform span {time[0]:.6g} to {time[-1]:.6g} s"
        )
    return np.interp(instants, time, np.asarray(signal, dtype=float))


def held_samples(time, signal, clock, threshold, edge="falling", first=0,
                 count=None, delay=0.0):
    """Return the signal at clock edges first .. first+count-1, plus delay."""
    edges = clock_edges(time, clock, threshold, edge)
    chosen = select_edges(edges, first, count, edge)
    return sample_at(time, signal, chosen + delay)


def time_average(time, signal, start, stop):
    """Return the time-weighted mean of a piecewise-linear signal."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not stop > start:
        raise SamplingError(f"averaging span {start:.6g} to {stop:.6g} s is empty")

    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = sample_at(time, signal, grid)
    area = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return area / (stop - start)


def kept_instants(time, sampling, sampling_b, release, release_b, high, sampled_at, period):
    """Instants halfway between the sampling and input-switch edges.

    For each falling edge of the sampling phase at sampled_at, the window
    opens at the end of that edge (sampling below 10 % and sampling_b
    above 90 % of high) and closes at the start of the input-switch edge
    that follows it (release below 90 % or release_b above 10 %). Returns
    the midpoints and the width of each window. An empty window is
    refused, and so is any crossing more than a quarter period after its
    sampling edge, which belongs to another period.
    """
    sampled_at = np.asarray(sampled_at, dtype=float)
    start = sampled_at - 0.25e-9

    def following(signal, fraction, edge, name):
        edges = clock_edges(time, signal, fraction * high, edge)
        index = np.searchsorted(edges, start)
        if np.any(index >= edges.size):
            raise SamplingError(f"no {edge} edge of the {name} through {fraction:.0%} of {high:g} V "
                                f"after the last sampling edge")
        found = edges[index]
        late = found - sampled_at > 0.25 * period
        if np.any(late):
            first = int(np.argmax(late))
            raise SamplingError(
                f"the {edge} edge of the {name} through {fraction:.0%} of {high:g} V comes "
                f"{1e9 * (found[first] - sampled_at[first]):.3f} ns after the sampling edge at "
                f"{1e9 * sampled_at[first]:.3f} ns, more than a quarter period: it belongs to another period"
            )
        return found

    # Each crossing is searched from a quarter of an edge before the 50 % point
    sampled = np.maximum(following(sampling, 0.1, "falling", "sampling phase"),
                         following(sampling_b, 0.9, "rising", "sampling complement"))
    released = np.minimum(following(release, 0.9, "falling", "input-switch phase"),
                          following(release_b, 0.1, "rising", "input-switch complement"))
    window = released - sampled
    if np.any(window <= 0):
        worst_index = int(np.argmin(window))
        raise SamplingError(
            f"the input switches start to open {-1e12 * window[worst_index]:.0f} ps before the "
            f"sampling switches have opened, at {1e9 * sampled_at[worst_index]:.3f} ns: "
            f"no instant holds the kept charge alone"
        )
    return 0.5 * (sampled + released), window


def transfer_reads(time, sampling, sampling_b, release, release_b, controls, high, sampled_at):
    """Instants at which the transfer phase after each sampling edge is read.

    controls holds the transfer control first, then any other control of
    the transfer phase's switches. Each is closed above 10 % of its own
    high level, and none may be closed while a next-stage switch conducts
    (sampling or release above 10 %, or a complement below 90 %, of
    high). The read lies where the transfer control starts to fall (90 %),
    between each sampling edge and the next rise of the sampling phase.
    """
    time = np.asarray(time, dtype=float)
    sampled_at = np.asarray(sampled_at, dtype=float)
    controls = [np.asarray(control, dtype=float) for control in controls]

    conducting = ((np.asarray(sampling) > 0.1 * high) | (np.asarray(sampling_b) < 0.9 * high)
                  | (np.asarray(release) > 0.1 * high) | (np.asarray(release_b) < 0.9 * high))
    for number, control in enumerate(controls):
        closed = control > 0.1 * np.max(control)
        clash = closed & conducting
        if np.any(clash):
            raise SamplingError(
                f"transfer control {number + 1} is closed at {1e9 * time[np.argmax(clash)]:.3f} ns "
                f"while a next-stage switch conducts"
            )

    transfer = controls[0]
    reads = clock_edges(time, transfer, 0.9 * np.max(transfer), "falling")
    rises = clock_edges(time, sampling, 0.1 * high, "rising")
    index = np.searchsorted(reads, sampled_at)
    following = np.searchsorted(rises, sampled_at)
    for number, at in enumerate(sampled_at):
        limit = rises[following[number]] if following[number] < rises.size else time[-1]
        if index[number] >= reads.size or reads[index[number]] >= limit:
            raise SamplingError(
                f"no transfer read between the sampling edge at {1e9 * at:.3f} ns and the next "
                f"sampling phase"
            )
    return reads[index]
