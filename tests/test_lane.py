import pytest

from naklock import lane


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

