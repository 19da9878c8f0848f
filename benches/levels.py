#!/usr/bin/env python3
"""sawlm static optical levels against alpha and against beta, at the eye bench's trim, for the datasheet."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sawlm import eye, trim  # noqa: E402
from sawlm.bench import MID, Bench, print_figures, write_level_map  # noqa: E402

# alpha swept at mid beta, then beta at mid alpha; the mid pair is in both
PAIRS = [(alpha, MID) for alpha in trim.CODES] + [(MID, beta) for beta in trim.CODES if beta != MID]


def main():
    bench = Bench()
    bias = bench.trim_bias()
    pga, imod, reached = trim.choose_pga(bench.modulation, target=5.0)

    # all 15 pairs in one ngspice run
    levels = bench.static_levels("sweep", PAIRS, pga, "v(popt)")
    write_level_map(bench.folder / "levels.csv", levels)

    rlms = {pair: eye.rlm(values) for pair, values in levels.items()}
    figures = {
        **bench.trim_figures(bias, pga, imod, reached),
        "level0_min_mw": min(values[0] for values in levels.values()),
        "level0_max_mw": max(values[0] for values in levels.values()),
        "level3_min_mw": min(values[3] for values in levels.values()),
        "level3_max_mw": max(values[3] for values in levels.values()),
        "static_rlm_min": min(rlms.values()),
        "static_rlm_max": max(rlms.values()),
        "pairs_simulated": len(levels),
        "ngspice_runs": bench.runs,
    }
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
