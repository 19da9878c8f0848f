#!/usr/bin/env python3
"""sawlm bias_loop testbench: loop gain of the reference's two feedback loops, in the core, each opened at one gate."""

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sawlm.bench import BenchError, print_figures, run_command, run_deck, top_level  # noqa: E402
from sawlm.netlist import extend_instance, open_gate  # noqa: E402

# loop name, device whose gate is opened
LOOPS = (("share", "xc2"), ("servo", "xrp"))
CODES = "term2 term1 term0 alpha2 alpha1 alpha0 beta2 beta1 beta0 pga3 pga2 pga1 pga0".split()
# mid codes, pga 15: every PGA gate network hangs on vbp
HIGH = {"term2", "alpha2", "beta2", "pga3", "pga2", "pga1", "pga0"}


def deck(header, netlist, loop, device):
    bias, pins, gate = open_gate(Path(netlist).read_text(), "sawlm_bias", device, "sawlm_bias_open")
    # the opened gate's two nets are brought out of the core
    core = extend_instance(top_level(), "sawlm_core", "xbias", "sawlm_bias_open", pins[4:], "sawlm_core_open",
                           pins=[gate, "gate_open"])
    sources = [f"v{pin} {pin} 0 dc {{vdd}}" if pin in HIGH else f"v{pin} {pin} 0 dc 0" for pin in CODES]
    # The core's blocks load vbn and vbp through their gate networks, as in operation. out is held
    # at VDD/2, where CMFB holds it; the termination sets the DC of in.
    return [f"sawlm bias_loop {loop}", f'.include "{header}"', f'.include "{netlist}"', bias, core,
            "vdd vdd 0 dc {vdd}", "vout out 0 dc {vdd/2}", *sources,
            f"xcore in out {' '.join(CODES)} vdd 0 {gate} gate_open sawlm_core_open",
            f"vinject gate_open {gate} dc 0 ac 0", "iinject 0 gate_open dc 0 ac 0",
            ".control",
            # voltage injection, then current injection
            "alter vinject acmag = 1", "ac dec 40 1k 20g", "set voltage_plot = $curplot",
            f"let tv = -v({gate}) / v(gate_open)",
            "alter vinject acmag = 0", "alter iinject acmag = 1", "ac dec 40 1k 20g",
            "let ti = i(vinject) / (1 - i(vinject))", "let tv = {$voltage_plot}.tv",
            # Middlebrook's general loop gain, exact with loading on both sides of the opening
            "let t = (tv * ti - 1) / (tv + ti + 2)", "let magnitude = mag(t)", "let phase = cph(t) * 180 / pi",
            "let gain = db(magnitude[0])", "let sign = 1", "if real(t[0]) < 0", "let sign = -1", "end",
            "let ugf = -1", "meas ac ugf when magnitude=1 fall=1",
            "if ugf < 0", "echo error: the loop gain does not cross unity", "quit 1", "end",
            "let phase_ugf = 1000", "meas ac phase_ugf find phase at=$&ugf",
            "if phase_ugf > 999", "echo error: no phase at the unity-gain frequency", "quit 1", "end",
            # phase wrapped into (-360, 0], so that positive feedback at DC shows a negative margin
            "let pm = 180 + phase_ugf - 360 * ceil(phase_ugf / 360)", "let ugf_mhz = ugf / 1e6",
            f"echo {loop}_pm_deg = $&pm", f"echo {loop}_ugf_mhz = $&ugf_mhz",
            f"echo {loop}_dc_gain_db = $&gain", f"echo {loop}_loop_sign = $&sign",
            ".endc", ".end"]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    figures = {}
    for loop, device in LOOPS:
        log = run_deck(folder, f"loop_{loop}", deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                                                    loop, device))
        found = dict(re.findall(rf"(?m)^({loop}_\w+) = (\S+)\s*$", log))
        names = [f"{loop}_{name}" for name in ("pm_deg", "ugf_mhz", "dc_gain_db", "loop_sign")]
        missing = [name for name in names if name not in found]
        if missing:
            raise BenchError(f"the {loop} loop printed no {', '.join(missing)}")
        figures.update({name: float(found[name]) for name in names})
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(run_command(main, "bias_loop"))
