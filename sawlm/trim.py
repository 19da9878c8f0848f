"""Code trim of the eye bench: static level read and the code searches."""

import math
from collections.abc import Mapping

import numpy as np

from .eye import EyeError, inner_shares, rlm_of_shares

PALINDROME = (1, 3, 0, 2, 2, 0, 3, 1)
CODES = range(8)


class TrimError(ValueError):
    """A static read or code search that cannot give an answer."""


class _Cached:
    # Every search point is one simulation, so each is run once and kept.

    def __init__(self, measure, what):
        self.measure = measure
        self.what = what
        self.results = {}

    def __call__(self, *point):
        if point not in self.results:
            value = float(self.measure(*point))
            if not math.isfinite(value):
                raise TrimError(f"{self.what} at {point} is {value}")
            self.results[point] = value
        return self.results[point]

    def __len__(self):
        return len(self.results)


def hold_means(time, signal, start, hold, order, window=0.4):
    """Mean of each level of a record of holds, levels 0 .. max(order).

    Hold i holds level order[i] over [start + i*hold, start + (i+1)*hold) and
    is averaged over the last `window` share of it. Each level is the mean of
    its holds, so a palindromic order cancels a linear drift.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.shape != time.shape or time.size < 2:
        raise TrimError(f"time {time.shape} and signal {signal.shape} must be one record of equal length")
    if not (np.isfinite(time).all() and np.isfinite(signal).all()):
        raise TrimError("record contains NaN or infinite values")
    if (np.diff(time) <= 0).any():
        raise TrimError("record time does not increase")
    if not hold > 0 or not 0 < window <= 1:
        raise TrimError(f"hold must be positive and window within (0, 1], got {hold} and {window}")
    count = max(order) + 1 if order else 0
    if count < 2 or any(level not in range(count) for level in order) or set(order) != set(range(count)):
        raise TrimError(f"order must hold every level 0 to {count - 1} and nothing else, got {order}")

    end = start + len(order) * hold
    slack = 1e-9 * hold
    if time[0] > start + slack or time[-1] < end - slack:
        raise TrimError(f"record spans {time[0]:.6g} to {time[-1]:.6g} s but the holds need {start:.6g} to {end:.6g} s")

    sums = [0.0] * count
    counts = [0] * count
    for index, level in enumerate(order):
        late = start + (index + 1 - window) * hold
        stop = start + (index + 1) * hold
        inside = time[(time > late) & (time < stop)]
        points = np.concatenate(([late], inside, [stop]))
        values = np.interp(points, time, signal)
        area = np.sum((values[1:] + values[:-1]) / 2 * np.diff(points))
        sums[level] += area / (stop - late)
        counts[level] += 1
    return tuple(float(total / number) for total, number in zip(sums, counts))


def read_levels(time, signal, start, hold, order=PALINDROME, window=0.4):
    """Read the four static levels from a record of quasi-static holds (see hold_means)."""
    if set(order) != {0, 1, 2, 3}:
        raise TrimError(f"order must hold every level 0 to 3 and nothing else, got {order}")
    return hold_means(time, signal, start, hold, order, window)


def choose_pga(measure, target=5.0, codes=range(16)):
    """Return (code, modulation, reached) for the smallest code whose modulation reaches `target`.

    Modulation must rise with the code. After the top code, the first probe is
    the code nearest to the one that a modulation proportional to the code would
    need, then up to three of its neighbours, then a bisection of what is left;
    the junction compresses, so the guess is usually right or one code off. When
    the top code falls short it is returned with reached False.
    """
    codes = sorted(codes)
    if not codes:
        raise TrimError("no pga codes to search")
    modulation = _Cached(measure, "modulation")

    top = codes[-1]
    if modulation(top) < target:
        return top, modulation(top), False

    def reaches(index):
        return modulation(codes[index]) >= target

    low, high = 0, len(codes) - 1
    if modulation(top) > 0 and top > 0:
        wanted = top * target / modulation(top)
        guess = next(index for index, code in enumerate(codes) if code >= wanted - 0.5)
        # walk up to three codes from the guess, then bisect what is left
        if reaches(guess):
            high = guess
            for _ in range(3):
                if high == low:
                    break
                if not reaches(high - 1):
                    low = high
                    break
                high -= 1
        else:
            low = guess + 1
            for _ in range(3):
                if low == high:
                    break
                if reaches(low):
                    high = low
                    break
                low += 1
    while low < high:
        middle = (low + high) // 2
        if reaches(middle):
            high = middle
        else:
            low = middle + 1
    return codes[high], modulation(codes[high]), True


def choose_pair_full(measure, prefetch=None):
    """Return ((alpha, beta), rlm, simulations) for the best static RLM over all 64 pairs.

    `prefetch`, if given, is told every pair first, so that a testbench can
    simulate them in one run. A tie goes to the lowest pair.
    """
    rlm = _Cached(measure, "RLM")
    fetch = prefetch or (lambda pairs: None)
    fetch([(alpha, beta) for alpha in CODES for beta in CODES])
    best = None
    for alpha in CODES:
        for beta in CODES:
            if best is None or rlm(alpha, beta) > rlm(*best):
                best = (alpha, beta)
    return best, rlm(*best), len(rlm)


def _quadratic_terms(alpha, beta):
    return np.array([np.ones_like(alpha), alpha, beta, alpha * alpha, beta * beta, alpha * beta], dtype=float).T


def choose_pair_fit(levels, grid=(0, 4, 7), candidates=4, rounds=3, prefetch=None):
    """Return ((alpha, beta), rlm, simulations): a quadratic fit of ES1 and ES2 over the codes, then its best pairs.

    `levels(alpha, beta)` gives the four static levels of a pair. On the 27 to
    33 pair maps of every corner and sample of the CI run of d7016d0, ES1 and
    ES2 follow a quadratic in the two codes to within 0.002 (RLM within
    0.005). The `grid` pairs are run and fitted; then the `candidates` pairs
    not yet run with the best predicted RLM are run, and the fit is redone on
    every pair run, until the best predicted pair has been run or `rounds` are
    spent. The answer is the best pair that was run, never a prediction.
    `prefetch`, if given, is told each batch of pairs before it is read.
    """
    if len(set(grid)) < 3 or any(code not in CODES for code in grid):
        raise TrimError(f"grid codes {grid} must be three or more codes in 0..7")
    if candidates < 1 or rounds < 0:
        raise TrimError(f"candidates must be 1 or more and rounds 0 or more, got {candidates} and {rounds}")
    fetch = prefetch or (lambda pairs: None)
    shares = {}

    def run(pairs):
        fetch(list(pairs))
        for pair in pairs:
            found = tuple(float(level) for level in levels(*pair))
            try:
                shares[pair] = inner_shares(found)
            except EyeError as error:
                raise TrimError(f"levels at {pair} are {found}: {error}") from None

    run([(alpha, beta) for alpha in grid for beta in grid])
    every = [(alpha, beta) for alpha in CODES for beta in CODES]
    predicted = _quadratic_terms(*np.array(every, dtype=float).T)
    for _ in range(rounds):
        done = list(shares)
        terms = _quadratic_terms(*np.array(done, dtype=float).T)
        fits = [np.linalg.lstsq(terms, np.array([shares[pair][index] for pair in done]), rcond=None)[0]
                for index in (0, 1)]
        es1, es2 = (predicted @ fit for fit in fits)
        score = {pair: rlm_of_shares(one, two) for pair, one, two in zip(every, es1, es2)}
        ranked = sorted(every, key=lambda pair: (-score[pair], pair))
        if ranked[0] in shares:
            break
        run([pair for pair in ranked if pair not in shares][:candidates])
    rlm = {pair: rlm_of_shares(*value) for pair, value in shares.items()}
    best = max(rlm, key=lambda pair: (rlm[pair], -pair[0], -pair[1]))
    return best, rlm[best], len(shares)
