import numpy as np
import pytest

from naklock import lane, measure


# SIGMA-DELTA

def test_sigma_delta_density():
    assert sum(lane.sigma_delta(0.25, 400)) == 100
    assert sum(lane.sigma_delta(0.75, 400)) == 300


def test_sigma_delta_spreads_ones():
    pattern = lane.sigma_delta(0.5, 8)
    assert pattern == [0, 1, 0, 1, 0, 1, 0, 1]


# CODE SOURCES

def test_code_points_follow_one_bit():
    schedule = [(0.0, 2), (1e-9, 3), (2e-9, 2)]
    assert lane.code_points(0, schedule, 1.8) == (
        "0.00000e+00 0.0000 1.00000e-09 0.0000 1.10000e-09 1.8000 "
        "2.00000e-09 1.8000 2.10000e-09 0.0000")
    assert lane.code_points(1, schedule, 1.8) == "0.00000e+00 1.8000"


def test_pwl_points_keeps_exponents():
    text = "0.000000e+00 0.9\n+ 1.5e-09 1.3\n+ 2.0e-09 0.5"
    assert lane.pwl_points(text) == "0.000000e+00 0.9  1.5e-09 1.3  2.0e-09 0.5"


# STREAM ORDER

def streams_of(words):
    """Demux outputs from a list of words, each a dict name -> bit."""
    names = words[0].keys()
    return {name: [word[name] for word in words] for name in names}


def test_interleave_puts_d0_before_d180():
    word = {f"data{k}": k % 2 for k in range(8)}
    streams = streams_of([word, word])
    assert lane.interleave(streams, 2, "data", 8) == [0, 1] * 8


def test_lane_states_in_time_order():
    word = {}
    for i in range(4):
        word[f"state{4 * i}"], word[f"state{4 * i + 1}"] = 0, 0
        word[f"state{4 * i + 2}"], word[f"state{4 * i + 3}"] = 1, 0
    states = lane.lane_states(streams_of([word]), 1)
    assert states == [(0, 0), (1, 0)] * 4


def test_votes_with_edges_taken_before_their_bit():
    # data 0 1 0 1 ...; edge[k] is sampled before data[k], so here every edge equals the bit
    # after it, which means the clock is late
    word = {f"data{k}": k % 2 for k in range(8)}
    word.update({f"edge{k}": k % 2 for k in range(8)})
    early, late = lane.votes(streams_of([word, word]), 2)
    assert (early, late) == (0, 15)


def test_votes_early():
    word = {f"data{k}": k % 2 for k in range(8)}
    word.update({f"edge{k}": (k + 1) % 2 for k in range(8)})
    early, late = lane.votes(streams_of([word, word]), 2)
    assert (early, late) == (15, 0)


def test_environment_missing_fails(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(lane.LaneError):
        lane.environment()


# REPLAYED CODES

def test_code_pair_of_a_dithered_sequence():
    assert lane.code_pair([31, 32, 31, 31, 32]) == (31, 32)
    assert lane.code_pair([32, 31, 31]) == (31, 32)
    assert lane.code_pair([40, 40]) == (40, 40)


@pytest.mark.parametrize("sequence", [[], [30, 32], [30, 31, 32]])
def test_code_pair_rejects_other_sequences(sequence):
    with pytest.raises(lane.LaneError):
        lane.code_pair(sequence)


def test_replay_window_takes_the_last_words():
    assert lane.replay_window([1, 2, 3, 4, 5], 3) == [3, 4, 5]
    with pytest.raises(lane.LaneError, match="holds 2 words"):
        lane.replay_window([1, 2], 3)


def test_mean_frequency_weights_by_time():
    # one word at 600 MHz and one at 650 MHz: 8 cycles in 4/600M + 4/650M seconds
    f = lane.mean_frequency([10, 11], 10, 600e6, 650e6)
    assert f == pytest.approx(8 / (4 / 600e6 + 4 / 650e6))
    assert lane.mean_frequency([10, 10], 10, 600e6, 650e6) == pytest.approx(600e6)
    assert lane.mean_frequency([11, 11], 10, 600e6, 650e6) == pytest.approx(650e6)


def test_replay_schedule_steps_a_word_at_a_time():
    schedule, t_end = lane.replay_schedule([10, 11, 10], 1e-9, 500e6, 1e9, 10)
    assert schedule == [(1e-9, 10), (pytest.approx(9e-9), 11), (pytest.approx(13e-9), 10)]
    assert t_end == pytest.approx(21e-9)


def test_ppm_between_sign():
    assert lane.ppm_between(625.0625e6, 625e6) == pytest.approx(100.0)
    assert lane.ppm_between(624.9375e6, 625e6) == pytest.approx(-100.0)
    with pytest.raises(lane.LaneError):
        lane.ppm_between(0.0, 625e6)


def test_agreement_is_a_share_of_the_transistor_eye():
    assert lane.agreement_pct(360.0, 400.0) == pytest.approx(10.0)
    assert lane.agreement_pct(440.0, 400.0) == pytest.approx(10.0)
    assert lane.agreement_pct(400.0, 200.0) == pytest.approx(100.0)
    with pytest.raises(lane.LaneError):
        lane.agreement_pct(300.0, 0.0)
    with pytest.raises(lane.LaneError):
        lane.agreement_pct(float("nan"), 300.0)



# VOTES OVER THE COMPARED BITS

def test_votes_count_only_the_compared_bits():
    # the first word votes late on every transition, the next two early
    late_word = {f"data{k}": k % 2 for k in range(8)}
    late_word.update({f"edge{k}": k % 2 for k in range(8)})
    early_word = {f"data{k}": k % 2 for k in range(8)}
    early_word.update({f"edge{k}": (k + 1) % 2 for k in range(8)})
    streams = streams_of([late_word, early_word, early_word])
    assert lane.votes(streams, 3) == (16, 7)
    assert lane.votes(streams, 3, 8, 16) == (15, 0)
    assert lane.votes(streams, 3, 0, 8) == (0, 7)
    # bits 6 to 11 hold the transitions 6-7 (late) and 7-8 to 10-11 (early)
    assert lane.votes(streams, 3, 6, 6) == (4, 1)


@pytest.mark.parametrize("first, bits", [(-1, 8), (20, 8), (0, 1)])
def test_votes_reject_bits_outside_the_words(first, bits):
    word = {f"data{k}": k % 2 for k in range(8)}
    word.update({f"edge{k}": k % 2 for k in range(8)})
    with pytest.raises(lane.LaneError):
        lane.votes(streams_of([word, word, word]), 3, first, bits)


# CLOCK PREDICTION

def clock_edges(schedule, frequencies, t_to, edge=100e-12):
    """Rising edges of a clock that follows the schedule at the given frequency of each code."""
    times, cycles = lane.cycle_knots(schedule, frequencies.get, t_to, edge)
    return np.interp(np.arange(1, int(cycles[-1]) + 1) - 0.25, cycles, times)


def test_cycle_knots_count_the_schedule():
    times, cycles = lane.cycle_knots([(0.0, 1), (10e-9, 2)], {1: 500e6, 2: 1e9}.get, 20e-9, edge=0.0)
    assert list(times) == pytest.approx([0.0, 10e-9, 20e-9])
    assert list(cycles) == pytest.approx([0.0, 5.0, 15.0])
    with pytest.raises(lane.LaneError):
        lane.cycle_knots([(0.0, 1), (10e-9, 2), (5e-9, 1)], {1: 500e6, 2: 1e9}.get, 20e-9)


def test_predict_edges_carries_the_schedule_forward():
    nominal = {38: 625e6, 39: 627e6}
    schedule = [(0.0, 38), (18e-9, 39), (24.4e-9, 38), (50e-9, 39), (56.4e-9, 38), (90e-9, 39)]
    # the clock runs 400 ppm slower than nominal on both codes
    actual = {code: f * (1 - 400e-6) for code, f in nominal.items()}
    truth = clock_edges(schedule, actual, 120e-9)
    knots = lane.cycle_knots(schedule, nominal.get, 120e-9)
    measured = truth[truth < 35e-9]
    predicted, scale = lane.predict_edges(measured, knots, 23e-9, 120e-9)
    assert scale == pytest.approx(1 - 400e-6, abs=1e-7)
    count = min(len(predicted), len(truth))
    assert count >= len(truth) - 1
    assert np.abs(predicted[:count] - truth[:count]).max() < 0.05e-12
    # the same edges read against a schedule without its fast words end up far off
    flat = lane.cycle_knots([(0.0, 38)], nominal.get, 120e-9)
    wrong, _ = lane.predict_edges(measured, flat, 23e-9, 120e-9)
    assert abs(wrong[60] - truth[60]) > 5e-12


def test_predict_edges_keeps_the_nominal_frequencies_without_the_scale():
    nominal = {38: 625e6, 39: 627e6}
    schedule = [(0.0, 38), (18e-9, 39), (24.4e-9, 38), (50e-9, 39), (56.4e-9, 38), (90e-9, 39)]
    actual = {code: f * (1 - 400e-6) for code, f in nominal.items()}
    truth = clock_edges(schedule, actual, 120e-9)
    knots = lane.cycle_knots(schedule, nominal.get, 120e-9)
    measured = truth[truth < 35e-9]
    predicted, scale = lane.predict_edges(measured, knots, 23e-9, 120e-9, fit_scale=False)
    assert scale == pytest.approx(1 - 400e-6, abs=1e-7)
    assert np.array_equal(predicted[:len(measured)], measured)
    # phase from the fitted edges, then 400 ppm of drift that grows with the distance from them
    fitted = measured[measured >= 23e-9]
    centre = fitted.mean()
    count = min(len(predicted), len(truth))
    far = np.arange(count)[truth[:count] > 100e-9][0]
    expected = -400e-6 * (truth[far] - centre)
    assert predicted[far] - truth[far] == pytest.approx(expected, rel=0.1)
    first = len(measured)
    assert predicted[first] - truth[first] == pytest.approx(-400e-6 * (truth[first] - centre), rel=0.2)


def test_predict_edges_needs_edges_to_fit():
    knots = lane.cycle_knots([(0.0, 38)], {38: 625e6}.get, 120e-9)
    with pytest.raises(lane.LaneError, match="need 4"):
        lane.predict_edges(np.array([1e-9, 2.6e-9, 24e-9, 25.6e-9]), knots, 23e-9, 120e-9)


# ALIGNMENT

@pytest.mark.parametrize("phase", [0.1, 0.45, 0.8])
def test_aligned_start_centres_the_crossings(phase):
    instants = (phase + np.arange(300)) * lane.UI
    crossings = 4.03e-9 + np.array([30, 31, 35, 40, 41, 42, 60, 90]) * lane.UI
    earliest = lane.FIRST_BIT + lane.UI / 2
    t_start = lane.aligned_start(earliest, crossings, instants)
    assert earliest - lane.UI / 2 <= t_start <= earliest + lane.UI / 2
    shifted = crossings + t_start
    assert np.abs((shifted - instants[0]) / lane.UI - np.round((shifted - instants[0]) / lane.UI)).max() < 1e-6


def test_predicted_crossings_follow_the_response():
    # a response that steps at 4.25 UI: every transition crosses 4.25 UI after it is sent
    phases = 40
    taps = np.zeros((phases, 4))
    taps[:, 1] = np.where(np.arange(phases) < 10, 0.0, 0.2)
    taps[:, 2] = np.where(np.arange(phases) < 10, 0.2, 0.0)
    response = measure.BitResponse(lane.UI, 3, np.zeros(phases), taps)
    bits = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 1, 1, 0, 0, 1, 0]
    found, between = lane.predicted_crossings(response, bits, 4, 10, 4.2 * lane.UI)
    assert list(between / lane.UI) == pytest.approx([5, 8, 10, 11])
    assert list((found - between) / lane.UI) == pytest.approx([4.25] * 4, abs=1 / phases)


# DIRECTION DECKS

def test_shifted_points_move_only_the_later_points():
    points = "0.000000e+00 0.9 1.000000e-09 0.9 1.200000e-09 1.1 3.000000e-09 1.1"
    moved = lane.shifted_points(points, 1.1e-9, 0.32e-9)
    values = [float(value) for value in moved.split()]
    assert values[0::2] == pytest.approx([0.0, 1e-9, 1.52e-9, 3.32e-9])
    assert values[1::2] == pytest.approx([0.9, 0.9, 1.1, 1.1])
    with pytest.raises(lane.LaneError):
        lane.shifted_points("0 0.9 1e-9", 0.0, 1e-12)
    with pytest.raises(ValueError):
        lane.shifted_points("0 0.9 x 1.1", 0.0, 1e-12)


def test_part_words_inside_the_window():
    strobes = [9e-9, 16e-9, 23e-9, 30e-9, 37e-9]
    assert lane.part_words(strobes, 20e-9, 37.5e-9) == [2, 3, 4]
    assert lane.part_words(strobes, 16e-9, 23e-9) == [1, 2]
    with pytest.raises(lane.LaneError, match="need 2"):
        lane.part_words(strobes, 31e-9, 40e-9)


# SAMPLING INSTANTS

def clock_wave(t, first_rise, period, high_for, vdd=1.8, edge=40e-12):
    """A clock that rises at first_rise + k*period and stays high for high_for."""
    phase = np.mod(t - first_rise, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((phase - high_for) / edge, 0, 1)
    return vdd * (rising - falling) * (t >= first_rise)


@pytest.mark.parametrize("offset", [-35e-12, 20e-12])
def test_crossing_offset_against_the_edge_clocks(offset):
    # ck2 stays high 0.45 of a period, so its falling edges sit 80 ps from where ck6 rises
    period, instant = 2 * lane.UI, 17e-12
    t = np.arange(0.0, 40e-9, 1e-12)
    waves = {"v(xlane.ck2)": clock_wave(t, 1e-9, period, 0.45 * period),
             "v(xlane.ck6)": clock_wave(t, 1e-9 + period / 2, period, 0.45 * period)}
    instants = lane.sampling_instants(t, waves, ("ck2", "ck6"), 0.9, instant)
    assert np.diff(instants) == pytest.approx(np.full(len(instants) - 1, lane.UI), abs=0.01e-12)
    assert instants[0] == pytest.approx(1e-9 + 20e-12 + instant, abs=0.01e-12)
    crossings = instants[4:40:3] + offset
    assert measure.crossing_offset(crossings, instants, 0.0, 40e-9) == pytest.approx(offset, abs=0.01e-12)


def test_early_share_of_votes():
    assert lane.early_share(26, 37) == pytest.approx(26 / 63)
    assert lane.early_share(37, 26) == pytest.approx(37 / 63)
    assert lane.early_share(0, 5) == 0.0
    for early, late in ((0, 0), (-1, 3), (3, -1)):
        with pytest.raises(lane.LaneError):
            lane.early_share(early, late)
