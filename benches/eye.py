#!/usr/bin/env python3
"""sawlm eye testbench: code trim, then one PRBS7 PAM-4 transient read by the eye extractor."""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sawlm import eye, trim  # noqa: E402
from sawlm.bench import Bench, BenchError, print_figures, write_level_map  # noqa: E402

# a quadratic fit of the inner levels over a 3 x 3 grid, then the best predicted pairs (9 to 21
# pairs); SAWLM_SEARCH=full runs all 64 pairs, for one-off maps
SEARCH = os.environ.get("SAWLM_SEARCH", "fit")


def main():
    bench = Bench()
    bias = bench.trim_bias()
    bench.progress(f"bias: term code {bench.term} ({float(bias['term_rin_ohm']):.1f} ohm), cathode {bench.cathode:.4f} V")

    pga, imod, reached = trim.choose_pga(bench.modulation, target=5.0)
    bench.progress(f"pga: code {pga}, {imod:.2f} mApp at mid codes" + ("" if reached else ", short of 5 mApp"))

    static = {}
    optical_levels = {}

    def simulate_line(pairs):
        if pairs:
            found = bench.static_levels(f"pairs{len(static)}", pairs, pga, "v(popt)")
            optical_levels.update(found)
            static.update({pair: eye.rlm(levels) for pair, levels in found.items()})
            best = max(static, key=static.get)
            bench.progress(f"pairs: {len(static)} read, best so far alpha {best[0]} beta {best[1]} "
                           f"at static RLM {static[best]:.4f}")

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
    elif SEARCH == "full":
        (alpha, beta), static_rlm, count = trim.choose_pair_full(rlm_of, prefetch=simulate_line)
    else:
        raise BenchError(f"SAWLM_SEARCH must be fit or full, not {SEARCH!r}")
    write_level_map(bench.folder / "static_map.csv", optical_levels)
    bench.progress(f"pair: alpha {alpha} beta {beta} chosen from {count} pairs; PRBS7 record running")
    optical = bench.prbs(alpha, beta, pga)
    bench.progress(f"PRBS7: RLM {optical.rlm:.4f}, inner eye {optical.inner_eye_pct:.1f}%, "
                   f"{optical.symbol_errors} symbol errors")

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
        # CPU time of this run's ngspice processes, which CI time is made of
        "ngspice_cpu_s": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime,
    }
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
