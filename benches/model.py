#!/usr/bin/env python3
"""sawlm model testbench: block fits, the model trimmed on its own, and the model against the transistors."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sawlm import model as fit  # noqa: E402
from sawlm.bench import Bench, print_figures, run_command  # noqa: E402
from sawlm.blocks import Fitter, model_dut, trim_model  # noqa: E402

FAST_SYMBOL_TIME = 1 / 6e9
# Both 4 GBd records at 5 ps: at tt the transistors read RLM 0.97835 against 0.97852 at the eye
# testbench's 3 ps, in two thirds of the time, and this testbench runs last in CI.
RECORD_STEP = "5p"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fitter = Fitter(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    parameters = fitter.run()
    card = folder / "model_card.inc"
    card.write_text(fit.model_card("sawlm_fitted", parameters) + "\n")

    model = Bench(dut=model_dut(card), prefix="model_")
    bias, pga, imod, reached, (alpha, beta), static = trim_model(model)
    model_eye = model.prbs(alpha, beta, pga, step=RECORD_STEP)
    fast = model.prbs(alpha, beta, pga, symbol_time=FAST_SYMBOL_TIME, name="prbs_6gbd", step="2p")

    transistors = Bench(prefix="transistor_")
    transistors.term, transistors.cathode = model.term, model.cathode
    transistor_eye = transistors.prbs(alpha, beta, pga, step=RECORD_STEP)

    figures = {
        "rlm_error": abs(model_eye.rlm - transistor_eye.rlm),
        "rlm_6gbd": fast.rlm,
        "model_rlm": model_eye.rlm,
        "transistor_rlm": transistor_eye.rlm,
        "model_inner_eye_pct": model_eye.inner_eye_pct,
        "transistor_inner_eye_pct": transistor_eye.inner_eye_pct,
        "model_symbol_errors": model_eye.symbol_errors,
        "transistor_symbol_errors": transistor_eye.symbol_errors,
        "inner_eye_6gbd_pct": fast.inner_eye_pct,
        "symbol_errors_6gbd": fast.symbol_errors,
        "model_static_rlm": static[alpha, beta],
        **model.trim_figures(bias, pga, imod, reached),
        "alpha_code": alpha,
        "beta_code": beta,
    }
    figures.update(fitter.figures)
    for block, current in fitter.supply(model.term, alpha, beta, pga).items():
        figures[f"{block}_supply_ma"] = current * 1e3
    figures["ngspice_runs"] = fitter.runs + model.runs + transistors.runs
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(run_command(main, "model bench"))
