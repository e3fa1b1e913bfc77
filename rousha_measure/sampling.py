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


def kept_instants(time, sampling, sampling_b, release, release_b, high, sampled_at):
    """Read instants of the charge a bottom-plate next stage keeps.

    For each falling edge of the sampling phase at sampled_at, the instant
    lies halfway between the end of that edge (sampling below 10 % and
    sampling_b above 90 % of high) and the start of the input-switch edge
    that follows it (release below 90 % or release_b above 10 %). Returns
    the instants and the width of each window, refusing an empty window.
    """
    sampled_at = np.asarray(sampled_at, dtype=float)

    def following(signal, fraction, edge, earliest):
        edges = clock_edges(time, signal, fraction * high, edge)
        index = np.searchsorted(edges, earliest)
        if np.any(index >= edges.size):
            raise SamplingError(f"no {edge} edge through {fraction:.0%} of {high:g} V "
                                f"after the last sampling edge")
        return edges[index]

    # Each crossing is searched from a quarter of an edge before the 50 % point
    start = sampled_at - 0.25e-9
    sampled = np.maximum(following(sampling, 0.1, "falling", start),
                         following(sampling_b, 0.9, "rising", start))
    released = np.minimum(following(release, 0.9, "falling", start),
                          following(release_b, 0.1, "rising", start))
    window = released - sampled
    if np.any(window <= 0):
        worst_index = int(np.argmin(window))
        raise SamplingError(
            f"the input switches start to open {-1e12 * window[worst_index]:.0f} ps before the "
            f"sampling switches have opened, at {1e9 * sampled_at[worst_index]:.3f} ns: "
            f"no instant holds the kept charge alone"
        )
    return 0.5 * (sampled + released), window
