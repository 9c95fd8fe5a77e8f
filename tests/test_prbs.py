#--------------------------------------------------------------------------------------------------
# test_prbs.py: the transmit data are true PRBS7 and PRBS9
#--------------------------------------------------------------------------------------------------
import pytest

from benches import prbs


def period(bits):
    """The least p with bits[n + p] == bits[n] over the whole list, or None."""
    for p in range(1, len(bits) // 2):
        if bits[p:] == bits[:-p]:
            return p
    return None


def runs(bits):
    """Run lengths of one period read as a ring: {(bit, length): count}."""
    n = len(bits)
    start = next(i for i in range(n) if bits[i] != bits[i - 1])
    out, length = {}, 0
    for i in range(n):
        b = bits[(start + i) % n]
        length += 1
        if bits[(start + i + 1) % n] != b:
            out[(b, length)] = out.get((b, length), 0) + 1
            length = 0
    return out


def maximal_runs(order):
    """Run lengths of a maximal-length sequence of this order: for each length k < order - 1,
    2^(order - k - 2) runs of ones and as many of zeros; one run of order - 1 zeros, one of order ones."""
    out = {}
    for k in range(1, order - 1):
        out[(0, k)] = out[(1, k)] = 2 ** (order - k - 2)
    out[(0, order - 1)] = 1
    out[(1, order)] = 1
    return out


@pytest.mark.parametrize("exponents,order", [((7, 6), 7), ((9, 5), 9)])
def test_period_and_runs(exponents, order):
    bits = prbs.prbs(exponents, order, 1, count=4 * 2 ** order)
    assert period(bits) == 2 ** order - 1
    assert runs(bits[: 2 ** order - 1]) == maximal_runs(order)


def test_bench_data_are_the_two_sequences():
    assert prbs.BITS_I == prbs.prbs((7, 6), 7, 0x5A)
    assert prbs.BITS_Q == prbs.prbs((9, 5), 9, 0x1C3)
    assert prbs.BITS_I[:127] != prbs.BITS_Q[:127]


def test_wrong_taps_are_not_maximal():
    bits = prbs.prbs((7, 5), 7, 1, count=600)
    assert period(bits) != 127


def test_periodic_data_would_fail():
    assert period([0, 1, 1] * 100) == 3
