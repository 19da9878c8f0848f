import math
from collections import Counter

import numpy as np
import pytest

from sawlm.eye import rlm
from sawlm.trim import PALINDROME, TrimError, choose_pair_fit, choose_pair_full, choose_pga, read_levels

HOLD = 1e-9
START = 2e-9
MA = 1e-3
TRUE = np.array([1.0, 2.0, 3.0, 4.0]) * MA
OUTER = TRUE[3] - TRUE[0]


def holds(order, drift=None, rise=0.2 * HOLD, step=HOLD / 200, levels=TRUE):
    # quasi-static holds with raised-cosine edges at the start of each hold
    time = np.arange(0.0, START + (len(order) + 0.5) * HOLD, step)
    values = np.asarray(levels)[list(order)]
    signal = np.full(time.shape, values[0])
    for index in range(1, len(order)):
        share = np.clip((time - START - index * HOLD) / rise, 0.0, 1.0)
        signal += (values[index] - values[index - 1]) * (1 - np.cos(np.pi * share)) / 2
    if drift is not None:
        signal += drift(time, signal)
    return time, signal


def counted(measure):
    calls = Counter()

    def run(*point):
        calls[point] += 1
        return measure(*point)
    return run, calls


# static level read

def test_holds_read_exactly():
    levels = read_levels(*holds(PALINDROME), START, HOLD)
    assert levels == pytest.approx(TRUE, abs=1e-9 * MA)


def test_only_the_late_window_counts():
    # a 1 mA bump over the first half of every hold is outside the window
    def bump(time, signal):
        phase = ((time - START) / HOLD) % 1
        return np.where((time > START) & (phase > 0.1) & (phase < 0.5), 1.0 * MA, 0.0)

    time, signal = holds(PALINDROME, drift=bump)
    assert read_levels(time, signal, START, HOLD) == pytest.approx(TRUE, abs=1e-9 * MA)

    # The whole hold sees 0.4 of the bump, and its first 20% is an edge from
    # the level before that averages to half the jump. The bump's sharp sides
    # fall between samples, which costs up to one sample of its height.
    whole = read_levels(time, signal, START, HOLD, window=1.0)
    before = [PALINDROME[0]] + list(PALINDROME[:-1])
    edge = np.zeros(4)
    for level, previous in zip(PALINDROME, before):
        edge[level] += 0.1 * (TRUE[previous] - TRUE[level]) / 2
    assert whole == pytest.approx(TRUE + 0.4 * MA + edge, abs=0.006 * MA)


def test_time_weighted_mean():
    # A ramp inside every window with samples crowded at its end. The time
    # average is the value at the window centre, a plain sample mean is not.
    coarse = np.arange(0.0, START + 8.5 * HOLD, HOLD / 20)
    crowded = np.concatenate([START + (index + 1) * HOLD - np.linspace(0, 0.05 * HOLD, 60)[1:]
                              for index in range(8)])
    time = np.unique(np.concatenate([coarse, crowded]))
    order = np.array(PALINDROME)
    index = np.clip(np.ceil((time - START) / HOLD).astype(int) - 1, 0, 7)
    phase = (time - START) / HOLD - index
    slope = 0.5 * MA
    signal = TRUE[order[index]] + slope * phase
    levels = read_levels(time, signal, START, HOLD)
    assert levels == pytest.approx(TRUE + slope * 0.8, abs=1e-5 * MA)


def test_palindrome_cancels_drift():
    # Drift of 1% of the outer swing per hold plus a slow exponential of 5%
    # with a 20 ns time constant. The palindromic read keeps every level
    # within 0.05% of the outer swing once the offset common to all four is
    # removed, which cancels in RLM and modulation. The plain order is
    # biased by more than 1% of the outer swing.
    def drift(time, signal):
        elapsed = np.maximum(time - START, 0.0)
        return 0.01 * OUTER * elapsed / HOLD + 0.05 * OUTER * (1 - np.exp(-elapsed / 20e-9))

    def error(order):
        levels = np.array(read_levels(*holds(order, drift=drift), START, HOLD, order=order))
        return (levels - levels.mean()) - (TRUE - TRUE.mean()), levels

    palindrome, levels = error(PALINDROME)
    assert np.abs(palindrome).max() < 0.0005 * OUTER
    assert rlm(levels) == pytest.approx(1.0, abs=0.003)
    assert levels[3] - levels[0] == pytest.approx(OUTER, rel=0.001)

    plain, levels = error((0, 1, 2, 3))
    assert np.abs(plain).max() > 0.01 * OUTER
    assert levels[3] - levels[0] > 1.03 * OUTER


def test_palindrome_cancels_integrating_drift():
    # A loop that integrates the output's distance from the mean level, with a
    # 20 ns time constant, bends the plain read to an RLM near 0.9.
    def drift(time, signal):
        distance = np.where(time > START, signal - TRUE.mean(), 0.0)
        area = np.concatenate(([0.0], np.cumsum((distance[1:] + distance[:-1]) / 2 * np.diff(time))))
        return -area / 20e-9

    def read(order):
        return read_levels(*holds(order, drift=drift), START, HOLD, order=order)

    assert rlm(read(PALINDROME)) == pytest.approx(1.0, abs=0.005)
    assert rlm(read((0, 1, 2, 3))) < 0.95


def test_short_record_rejected():
    time, signal = holds(PALINDROME)
    keep = time < START + 7.5 * HOLD
    with pytest.raises(TrimError, match="holds need"):
        read_levels(time[keep], signal[keep], START, HOLD)
    keep = time > START + 0.1 * HOLD
    with pytest.raises(TrimError, match="holds need"):
        read_levels(time[keep], signal[keep], START, HOLD)


def test_bad_read_rejected():
    time, signal = holds(PALINDROME)
    with pytest.raises(TrimError, match="every level"):
        read_levels(time, signal, START, HOLD, order=(0, 1, 2, 2))
    signal[100] = np.nan
    with pytest.raises(TrimError, match="NaN"):
        read_levels(time, signal, START, HOLD)


# pga

PGA = [0.41 * code for code in range(16)]


@pytest.mark.parametrize("target, code", [(5.0, 13), (0.4, 1), (0.0, 0), (6.1, 15), (4.92, 12)])
def test_pga_smallest_code(target, code):
    measure, calls = counted(lambda value: PGA[value])
    assert choose_pga(measure, target=target) == (code, pytest.approx(PGA[code]), True)
    assert max(calls.values()) == 1
    assert sum(calls.values()) <= 5


def test_pga_none_reaches():
    # code 15 falls just short, so it is returned with its own figure
    table = [0.326 * code for code in range(16)]
    measure, calls = counted(lambda value: table[value])
    assert choose_pga(measure) == (15, pytest.approx(4.89), False)
    assert sum(calls.values()) == 1


# alpha and beta

def surface(best_alpha, best_beta):
    def measure(alpha, beta):
        da, db = alpha - best_alpha, beta - best_beta
        return 0.97 - 0.004 * da * da - 0.003 * db * db - 0.002 * da * db
    return measure


@pytest.mark.parametrize("best", [(6, 2), (2, 6), (0, 7)])
def test_pair_full_search(best):
    measure, calls = counted(surface(*best))
    assert choose_pair_full(measure) == (best, pytest.approx(0.97), 64)
    assert max(calls.values()) == 1


def test_pair_full_finds_a_narrow_peak():
    # a narrow peak in a corner of the range, beside a broad hill in the middle
    def measure(alpha, beta):
        value = 0.93 - 0.002 * ((alpha - 4) ** 2 + (beta - 4) ** 2)
        return 0.96 if (alpha, beta) == (0, 7) else value

    assert choose_pair_full(measure)[:2] == ((0, 7), pytest.approx(0.96))


def test_pair_full_rejects_nan():
    with pytest.raises(TrimError, match="RLM"):
        choose_pair_full(lambda alpha, beta: math.nan)


def test_pair_full_tie_takes_the_lowest_pair():
    def measure(alpha, beta):
        return 0.95 - 0.01 * abs(alpha - 2)

    assert choose_pair_full(measure)[:2] == ((2, 0), pytest.approx(0.95))


def test_pair_full_prefetches_every_pair_once():
    asked = []
    choose_pair_full(surface(2, 6), prefetch=asked.append)
    assert asked == [[(alpha, beta) for alpha in range(8) for beta in range(8)]]


# pair search on a quadratic fit of the inner levels

def shares_surface(alpha0, beta0, curve=0.002, cubic=0.0):
    # ES1 and ES2 at 1/3 at (alpha0, beta0): alpha moves them apart, beta moves them together
    def levels(alpha, beta):
        da, db = alpha - alpha0, beta - beta0
        es1 = 1 / 3 + 0.012 * da - 0.020 * db + curve * da * db + cubic * da ** 3
        es2 = 1 / 3 - 0.014 * da - 0.018 * db + curve * db * db
        v0, v3 = 1.0, 4.0
        middle = (v0 + v3) / 2
        return (v0, middle + es1 * (v0 - middle), middle + es2 * (v3 - middle), v3)
    return levels


def best_of(levels):
    table = {(alpha, beta): rlm(levels(alpha, beta)) for alpha in range(8) for beta in range(8)}
    return max(table, key=table.get), table


@pytest.mark.parametrize("best", [(6, 2), (2, 6), (7, 0), (0, 7), (3, 3), (5, 1)])
def test_pair_fit_finds_the_optimum(best):
    measure, calls = counted(shares_surface(*best))
    pair, value, simulations = choose_pair_fit(measure)
    assert pair == best
    assert value == pytest.approx(1.0)
    assert simulations == len(calls) <= 21
    assert max(calls.values()) == 1


def test_pair_fit_off_grid_optimum():
    # the optimum between codes: the best code pair of the whole map is still found
    levels = shares_surface(5.4, 1.6)
    optimum, table = best_of(levels)
    pair, value, _ = choose_pair_fit(levels)
    assert pair == optimum
    assert value == pytest.approx(table[optimum])


def test_pair_fit_returns_a_run_pair_when_the_fit_is_poor():
    # a cubic term that the quadratic cannot follow: the answer is a pair that was run, near the best
    levels = shares_surface(5, 2, cubic=0.0008)
    measure, calls = counted(levels)
    optimum, table = best_of(levels)
    pair, value, _ = choose_pair_fit(measure)
    assert pair in calls
    assert value == pytest.approx(rlm(levels(*pair)))
    assert value >= table[optimum] - 0.02


def test_pair_fit_batches_the_grid_first():
    asked = []
    choose_pair_fit(shares_surface(6, 2), prefetch=asked.append)
    assert asked[0] == [(alpha, beta) for alpha in (0, 4, 7) for beta in (0, 4, 7)]
    assert all(1 <= len(batch) <= 4 for batch in asked[1:])


def test_pair_fit_rejects_bad_grids_and_levels():
    with pytest.raises(TrimError, match="grid"):
        choose_pair_fit(shares_surface(2, 2), grid=(0, 8, 4))
    with pytest.raises(TrimError, match="grid"):
        choose_pair_fit(shares_surface(2, 2), grid=(0, 7))
    with pytest.raises(TrimError, match="levels"):
        choose_pair_fit(lambda alpha, beta: (1.0, math.nan, 3.0, 4.0))
    with pytest.raises(TrimError, match="level 3 equals level 0"):
        choose_pair_fit(lambda alpha, beta: (1.0, 2.0, 3.0, 1.0))

@pytest.mark.parametrize("power, runs", [(0.9, 3), (0.6, 4), (0.4, 5)])
def test_pga_guess_from_the_top_code(power, runs):
    # a compressing modulation: the proportional guess (14) is right at power 0.9, one code high at 0.6, two at 0.4
    table = [5.6 * (code / 15) ** power for code in range(16)]
    measure, calls = counted(lambda value: table[value])
    code, value, reached = choose_pga(measure, target=5.0)
    assert reached and code == min(c for c in range(16) if table[c] >= 5.0)
    assert sum(calls.values()) <= runs
    assert max(calls.values()) == 1
