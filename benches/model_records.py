#!/usr/bin/env python3
"""sawlm long records on the model: PRBS7 at 4, 6 and 8 GBd over every code pair, fitted at the corner given."""

import csv
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sawlm import model as fit  # noqa: E402
from sawlm.bench import Bench, run_command  # noqa: E402
from sawlm.blocks import Fitter, model_dut, trim_model  # noqa: E402

RATES = (4e9, 6e9, 8e9)
PAIRS = [(alpha, beta) for alpha in range(8) for beta in range(8)]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fitter = Fitter(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    card = folder / "model_card.inc"
    card.write_text(fit.model_card("sawlm_fitted", fitter.run()) + "\n")

    model = Bench(dut=model_dut(card), prefix="model_")
    _, pga, _, _, trimmed, static = trim_model(model)
    rows = []
    for rate in RATES:
        for alpha, beta in PAIRS:
            found = model.prbs(alpha, beta, pga, symbol_time=1 / rate, name="prbs", step="2p")
            rows.append({"rate_gbd": rate / 1e9, "alpha": alpha, "beta": beta, "static_rlm": static[alpha, beta],
                         "prbs_rlm": found.rlm, "inner_eye_pct": found.inner_eye_pct,
                         "symbol_errors": found.symbol_errors})
    with open(folder / "records.csv", "w", newline="") as file:
        writer = csv.DictWriter(file, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)

    lines = [f"Term code {model.term}, pga {pga}, cathode {model.cathode:.4f} V, static trim alpha {trimmed[0]}, "
             f"beta {trimmed[1]}.", "",
             "| Rate (GBd) | RLM at the static trim | Inner eye there (%) | Errors there | Best pair | Best RLM "
             "| Pairs with RLM >= 0.95 | Pairs with errors |",
             "|---|---|---|---|---|---|---|---|"]
    for rate in RATES:
        mine = [row for row in rows if row["rate_gbd"] == rate / 1e9]
        there = next(row for row in mine if (row["alpha"], row["beta"]) == trimmed)
        best = max(mine, key=lambda row: (row["prbs_rlm"], -row["alpha"], -row["beta"]))
        lines.append(f"| {rate / 1e9:g} | {there['prbs_rlm']:.4f} | {there['inner_eye_pct']:.1f} | "
                     f"{there['symbol_errors']} | ({best['alpha']}, {best['beta']}) | {best['prbs_rlm']:.4f} | "
                     f"{sum(row['prbs_rlm'] >= 0.95 for row in mine)} of 64 | "
                     f"{sum(row['symbol_errors'] > 0 for row in mine)} of 64 |")
        print(f"rlm_{rate / 1e9:g}gbd_trimmed = {there['prbs_rlm']:.6g}")
        print(f"rlm_{rate / 1e9:g}gbd_best = {best['prbs_rlm']:.6g}")
        print(f"errors_{rate / 1e9:g}gbd_trimmed = {there['symbol_errors']}")
    (folder / "records.md").write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(run_command(main, "model records"))
