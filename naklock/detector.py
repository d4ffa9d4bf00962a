import numpy as np

from naklock.wave import MeasureError


# FOUR-STATE DETECTOR
# Typed in from Table 1 of "A Four State Rotational Frequency Detector for
# Fast Frequency Acquisition" (section II).  The paper's sum-of-products
# equations (4) and (5) disagree with this table and are not used.
# Key: (present state A B, input X1 X2), value: (Freq_Up, Freq_Dn).
TABLE = {
    ((0, 0), (0, 0)): (0, 0),
    ((0, 0), (0, 1)): (1, 0),
    ((0, 0), (1, 0)): (0, 1),
    ((0, 0), (1, 1)): (0, 0),
    ((0, 1), (0, 0)): (0, 1),
    ((0, 1), (0, 1)): (0, 0),
    ((0, 1), (1, 0)): (0, 0),
    ((0, 1), (1, 1)): (1, 0),
    ((1, 0), (0, 0)): (1, 0),
    ((1, 0), (0, 1)): (0, 0),
    ((1, 0), (1, 0)): (0, 0),
    ((1, 0), (1, 1)): (0, 1),
    ((1, 1), (0, 0)): (0, 0),
    ((1, 1), (0, 1)): (0, 1),
    ((1, 1), (1, 0)): (1, 0),
    ((1, 1), (1, 1)): (0, 0),
}


def _states(states):
    checked = []
    for index, state in enumerate(states):
        try:
            x1, x2 = state
        except (TypeError, ValueError):
            raise MeasureError(f"state {index}: {state!r} is not a pair of bits") from None
        if x1 not in (0, 1) or x2 not in (0, 1):
            raise MeasureError(f"state {index}: {state!r} is not a pair of bits")
        checked.append((int(x1), int(x2)))
    if len(checked) < 2:
        raise MeasureError(f"{len(checked)} states, need at least two")
    return checked


def four_state(states):
    """Freq_Up and Freq_Dn pulse counts for a sequence of (X1, X2) states.

    The present state (A, B) is the previous input, so the first state only
    loads the detector.  Returns (up, down, up - down).
    """
    states = _states(states)
    up = down = 0
    for present, state in zip(states[:-1], states[1:]):
        pulse_up, pulse_down = TABLE[present, state]
        up += pulse_up
        down += pulse_down
    return up, down, up - down


def opposite_jumps(states):
    """Steps between opposite states, where both bits change and neither detector can tell the way."""
    states = _states(states)
    return sum(1 for present, state in zip(states[:-1], states[1:])
               if present[0] != state[0] and present[1] != state[1])


# CONVENTIONAL DETECTOR
# Fig. 1 of the same paper: quadrants a, b, c, d run counter-clockwise and a
# pulse comes only on the b-c crossing (c to b is clockwise, a slow clock).
# On the (X1, X2) states used above, c is 00 and b is 01.
QUADRANT_B = (0, 1)
QUADRANT_C = (0, 0)


def two_state(states):
    """Pulse counts of the conventional rotational detector, as four_state."""
    states = _states(states)
    up = down = 0
    for present, state in zip(states[:-1], states[1:]):
        if present == QUADRANT_C and state == QUADRANT_B:
            up += 1
        elif present == QUADRANT_B and state == QUADRANT_C:
            down += 1
    return up, down, up - down


# BANG-BANG DETECTOR

def alexander(data, edges):
    """Early and late counts of an Alexander detector.

    edges[k] is the sample taken between data[k] and data[k+1].  Where the
    data changes, the clock is early when the edge sample equals the old bit
    and late when it equals the new one.  edges may carry one trailing sample
    past the last data bit, which is ignored.
    """
    data = np.asarray(data)
    edges = np.asarray(edges)
    if data.ndim != 1 or edges.ndim != 1 or len(data) < 2:
        raise MeasureError("data needs at least two bits and edges must be a bit list")
    if len(edges) not in (len(data) - 1, len(data)):
        raise MeasureError(f"{len(edges)} edge samples for {len(data)} data bits")
    if not (np.isin(data, (0, 1)).all() and np.isin(edges, (0, 1)).all()):
        raise MeasureError("data and edges must hold only 0 and 1")
    old, new, edge = data[:-1], data[1:], edges[:len(data) - 1]
    change = old != new
    early = int(np.count_nonzero(change & (edge == old)))
    late = int(np.count_nonzero(change & (edge == new)))
    return early, late


# LANE STATE
# The DET flops sample the DCO phases at each data edge.  With the clock at
# half rate, s0 = q0 xor q90 and s1 = q45 xor q135 split one UI of edge
# position into the quadrants 10, 11, 01, 00 in order of increasing phase.
# A slow DCO moves the edges back through them (00, 01, 11, 10: clockwise),
# which gives Freq_Up as it should.

def phase_samples(edge_times, period, t_ph0=0.0):
    """q0, q45, q90 and q135 at each data edge for a DCO of the given period.

    Phase k is high for the first half of its period and lags ph0 (which
    rises at t_ph0) by k*45 degrees.
    """
    edge_times = np.asarray(edge_times, dtype=float)
    if not period > 0:
        raise MeasureError(f"period {period!r} must be positive")
    cycle = (edge_times - t_ph0) / period
    return [((cycle - k / 8) % 1.0 < 0.5).astype(int) for k in range(4)]


def lane_states(q0, q45, q90, q135):
    """(X1, X2) = (q0 xor q90, q45 xor q135) for each data edge."""
    s0 = np.bitwise_xor(np.asarray(q0, dtype=int), np.asarray(q90, dtype=int))
    s1 = np.bitwise_xor(np.asarray(q45, dtype=int), np.asarray(q135, dtype=int))
    return list(zip(s0.tolist(), s1.tolist()))


def retime(edge_times, states, sample_times):
    """The state held from the latest data edge at each sample time.

    Sample times before the first edge are dropped, because the flops hold
    no data yet.
    """
    edge_times = np.asarray(edge_times, dtype=float)
    sample_times = np.asarray(sample_times, dtype=float)
    if len(edge_times) != len(states) or len(edge_times) == 0:
        raise MeasureError(f"{len(edge_times)} edge times for {len(states)} states")
    if (np.diff(edge_times) <= 0).any():
        raise MeasureError("edge times do not increase")
    latest = np.searchsorted(edge_times, sample_times, side="right") - 1
    return [states[index] for index in latest if index >= 0]
