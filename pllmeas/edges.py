import numpy as np


def crossings(t, v, level, direction, hysteresis=0.0):
    """Times at which v crosses level in the given direction ("rise" or "fall").

    A crossing is counted once the waveform has been beyond level - hysteresis on the
    starting side and then beyond level + hysteresis on the other side. Samples inside the
    band, or exactly on the level, never count twice. The time is interpolated linearly at
    the last passage through level before the crossing completes.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape:
        raise ValueError("t and v must be one-dimensional arrays of the same length")
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")
    if direction == "fall":
        v = -v
        level = -level
    elif direction != "rise":
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")

    state = np.zeros(v.size, dtype=int)
    state[v < level - hysteresis] = -1
    state[v > level + hysteresis] = 1
    decided = np.flatnonzero(state)
    if decided.size < 2:
        return np.array([])
    steps = np.flatnonzero((state[decided[:-1]] == -1) & (state[decided[1:]] == 1))

    times = []
    for step in steps:
        start, stop = decided[step], decided[step + 1]
        below = start + np.flatnonzero(v[start:stop] < level)[-1]
        v0, v1 = v[below], v[below + 1]
        t0, t1 = t[below], t[below + 1]
        times.append(t1 if v1 == level else t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return np.array(times)


def frequency(times):
    """Mean frequency of a sequence of like edges, (n - 1) / (t_last - t_first)."""
    times = np.asarray(times, dtype=float)
    if times.size < 2:
        raise ValueError(f"need at least 2 edges for a frequency, got {times.size}")
    span = times[-1] - times[0]
    if not span > 0:
        raise ValueError("edge times must increase")
    return (times.size - 1) / span


def chain_delay(edges, settle_s):
    """Delay through a chain of stages, from the first node's rising edge to the last node's final rising edge.

    edges holds each node's rising-edge times, from the chain's input to its output, and each rising edge is caused
    by the latest rising edge of the node before it. The search runs back from the output's last rising edge; a link
    longer than half its input's period could have taken the edge before, so it fails, as does a chain whose input
    edge falls before settle_s. Returns (total delay, the links' delays from input to output).
    """
    if len(edges) < 2:
        raise ValueError("a chain needs at least two nodes")
    edges = [np.asarray(times, dtype=float) for times in edges]
    for position, times in enumerate(edges):
        if times.ndim != 1 or not np.all(np.isfinite(times)):
            raise ValueError(f"node {position} of the chain: edge times must be a finite sequence")
        if times.size and np.any(np.diff(times) <= 0):
            raise ValueError(f"node {position} of the chain: edge times must increase")
    if not edges[-1].size:
        raise ValueError("the chain's output has no rising edge")
    moment = edges[-1][-1]
    links = []
    for position in range(len(edges) - 2, -1, -1):
        times = edges[position]
        earlier = times[times < moment]
        if earlier.size < 2:
            raise ValueError(f"node {position} of the chain has no two rising edges before {moment * 1e9:.3f} ns")
        period = float(np.median(np.diff(earlier)))
        link = moment - earlier[-1]
        if link >= period / 2:
            raise ValueError(f"link {position} to {position + 1} of the chain takes {link * 1e12:.1f} ps, half or more of its "
                             f"input's {period * 1e12:.1f} ps period, so the edge that caused it is ambiguous")
        links.append(link)
        moment = earlier[-1]
    if moment < settle_s:
        raise ValueError(f"the chain's input edge at {moment * 1e9:.3f} ns comes before {settle_s * 1e9:.3f} ns")
    links.reverse()
    return float(sum(links)), links


def transition_time(t, v, low, high, start, count, direction):
    """Worst time between the low and high levels over count like edges after start.

    A rising edge runs from its upward crossing of low to the next upward crossing of high, a falling edge from
    its downward crossing of high to the next downward crossing of low. An edge that has not reached its second
    level before the next edge of the same kind starts fails, as does a run with fewer than count edges.
    """
    if not low < high:
        raise ValueError(f"the low level {low:.6g} must lie below the high level {high:.6g}")
    if count < 1:
        raise ValueError(f"need at least 1 edge, not {count}")
    if direction == "rise":
        first, second = low, high
    elif direction == "fall":
        first, second = high, low
    else:
        raise ValueError(f"direction must be 'rise' or 'fall', not {direction!r}")
    if not (np.all(np.isfinite(np.asarray(t, dtype=float))) and np.all(np.isfinite(np.asarray(v, dtype=float)))):
        raise ValueError("t and v must be finite")

    starts = crossings(t, v, first, direction)
    ends = crossings(t, v, second, direction)
    starts = starts[starts >= start]
    if starts.size < count + 1:
        raise ValueError(f"need {count + 1} {direction} edges after {start:.6g} s, got {starts.size}")
    worst = 0.0
    for begin, following in zip(starts[:count], starts[1:count + 1]):
        index = np.searchsorted(ends, begin, side="right")
        if index == ends.size or ends[index] >= following:
            raise ValueError(f"the {direction} edge from {begin:.6g} s never reaches {second:.6g}")
        worst = max(worst, ends[index] - begin)
    return worst


def edge_slew(t, v, level, start):
    """The slower of the mean rising and mean falling slopes (V/s) where v crosses level after start.

    Each slope is the chord of the two samples around the crossing. A run with no rising or no falling crossing
    after start fails.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise ValueError("t and v must be one-dimensional arrays of the same length, at least 2 samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v)) and np.isfinite(level)):
        raise ValueError("t, v and the level must be finite")
    slopes = {}
    for direction in ("rise", "fall"):
        found = []
        for moment in crossings(t, v, level, direction):
            if moment < start:
                continue
            index = min(max(int(np.searchsorted(t, moment)), 1), t.size - 1)
            found.append(abs((v[index] - v[index - 1]) / (t[index] - t[index - 1])))
        if not found:
            raise ValueError(f"no {direction} crossing of {level:.6g} after {start:.6g} s")
        slopes[direction] = float(np.mean(found))
    return min(slopes.values())
