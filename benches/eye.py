#!/usr/bin/env python3
"""sawlm eye testbench: code trim, then one PRBS7 PAM-4 transient read by the eye extractor."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sawlm import eye, trim  # noqa: E402
from sawlm.bench import MID, Bench, BenchError, print_figures, write_level_map  # noqa: E402

# By default a quadratic fit of the inner levels over a 3 x 3 grid, then the best predicted pairs,
# 9 to 21 pairs; "grid" is a coarse grid with two hill climbs (about 26 pairs), "full" runs all 64.
# The RLM surface has a diagonal ridge on which the coordinate search can stall.
SEARCH = os.environ.get("SAWLM_SEARCH", "fit")


def main():
    bench = Bench()
    bias = bench.trim_bias()

    pga, imod, reached = trim.choose_pga(bench.modulation, target=5.0)

    static = {}
    optical_levels = {}

    def simulate_line(pairs):
        if pairs:
            found = bench.static_levels(f"pairs{len(static)}", pairs, pga, "v(popt)")
            optical_levels.update(found)
            static.update({pair: eye.rlm(levels) for pair, levels in found.items()})

    def rlm_of(alpha, beta):
        if (alpha, beta) not in static:
            simulate_line([(alpha, beta)])
        return static[alpha, beta]

    def levels_of(alpha, beta):
        if (alpha, beta) not in optical_levels:
            simulate_line([(alpha, beta)])
        return optical_levels[alpha, beta]

    if SEARCH == "fit":
        (alpha, beta), static_rlm, count = trim.choose_pair_fit(levels_of, prefetch=simulate_line)
    elif SEARCH == "grid":
        (alpha, beta), static_rlm, count = trim.choose_pair_grid(rlm_of, prefetch=simulate_line)
    elif SEARCH in ("full", "coordinate"):
        (alpha, beta), static_rlm, count = trim.choose_pair(rlm_of, full=SEARCH == "full", start=(MID, MID),
                                                            prefetch=simulate_line)
    else:
        raise BenchError(f"SAWLM_SEARCH must be fit, grid, full or coordinate, not {SEARCH!r}")
    write_level_map(bench.folder / "static_map.csv", optical_levels)
    optical = bench.prbs(alpha, beta, pga)

    figures = {
        "rlm": optical.rlm,
        "inner_eye_pct": optical.inner_eye_pct,
        "symbol_errors": optical.symbol_errors,
        "static_rlm": static_rlm,
        "prbs_rlm": optical.rlm,
        "baseline_wander_pct": optical.wander_pct,
        **bench.trim_figures(bias, pga, imod, reached),
        "alpha_code": alpha,
        "beta_code": beta,
        "pairs_simulated": count,
        "delay_ps": optical.delay * 1e12,
        "ngspice_runs": bench.runs,
    }
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
