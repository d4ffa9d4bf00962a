import pytest

from naklock.prbs import prbs, prbs7, prbs31


def test_prbs7_period_and_balance():
    bits = prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    for period in range(1, 127):
        assert bits[:127] != bits[period:period + 127]
    assert sum(bits[:127]) == 64


def test_prbs7_first_bits():
    # b[n] = b[n-6] xor b[n-7] with seven ones before b[0]
    assert prbs7(16) == [0, 0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 0, 1, 1, 0, 0]


def test_prbs7_longest_run():
    bits = prbs7(127) * 2
    longest_ones = max(len(run) for run in "".join(map(str, bits)).split("0"))
    longest_zeros = max(len(run) for run in "".join(map(str, bits)).split("1"))
    assert (longest_ones, longest_zeros) == (7, 6)


def test_prbs31_first_bits():
    # b[n] = b[n-28] xor b[n-31] with 31 ones before b[0]
    expected = [0] * 28 + [1, 1, 1] + [0] * 25 + [1] * 6 + [0, 0]
    assert prbs31(64) == expected


def test_prbs31_recurrence():
    bits = prbs31(2000)
    assert all(bits[n] == bits[n - 28] ^ bits[n - 31] for n in range(31, 2000))


def test_seed():
    assert prbs7(10, seed=0b1111111) == prbs7(10)
    # one in bit 0 only: b[-1] = 1, so b[5] = b[-1] xor b[-2] = 1 and b[6] = b[0] xor b[-1] = 1
    assert prbs7(8, seed=1) == [0, 0, 0, 0, 0, 1, 1, 0]


@pytest.mark.parametrize("call, message", [
    (lambda: prbs(9, 10), "order"),
    (lambda: prbs7(10, seed=0), "seed"),
    (lambda: prbs7(10, seed=1 << 7), "seed"),
    (lambda: prbs7(-1), "count"),
    (lambda: prbs7(2.5), "count"),
])
def test_bad_arguments(call, message):
    with pytest.raises(ValueError, match=message):
        call()
