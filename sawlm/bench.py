"""Deck runner shared by the command benches: the whole driver on the bench board."""

import csv
import os
import re
import subprocess
import sys
from pathlib import Path

from . import eye, stimulus, trim
from .eye import EyeError
from .model import FitError
from .trim import TrimError

ROOT = Path(__file__).resolve().parent.parent
HOLD = 1e-9
HOLD_START = 1e-9
# 50 ps print steps read the static RLM within 0.0001 of 20 ps; the edges set the steps
STATIC_STEP = "50p"
PRBS_START = 2e-9
# 3 ps print steps (the largest internal step) read the ff_cold record of the CI run of d7016d0
# at RLM 0.9639 against 0.9655 at 2 ps, in about two thirds of the time. At 5 ps the sampling
# instant moved to the other hump of that ringing eye and read 0.9523. The junction current
# needs finer steps still for its ringing, so only the optical record is kept.
PRBS_STEP = "3p"
MID = 4


class BenchError(RuntimeError):
    pass


def bits(code, count):
    return [(code >> bit) & 1 for bit in reversed(range(count))]


def code_pins(term, alpha, beta, pga):
    """(pin, bit) of every code pin, most significant bit first."""
    for name, code, count in (("term", term, 3), ("alpha", alpha, 3), ("beta", beta, 3), ("pga", pga, 4)):
        for index, bit in zip(reversed(range(count)), bits(code, count)):
            yield f"{name}{index}", bit


def code_lines(term, alpha, beta, pga):
    """alter lines that set every code pin from the supply."""
    return [f"alter v{pin} dc = {'$&vsupply' if bit else '0'}" for pin, bit in code_pins(term, alpha, beta, pga)]


def top_level():
    # The cells come from the netlist that signoff hands over, so the top level's own includes are dropped.
    text = (ROOT / "spice" / "sawlm.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def print_figures(figures):
    """Print each figure as "name = number" for signoff."""
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def run_command(main, what):
    """Run a command bench's main; a failed simulation, fit or read ends it with status 1 and its reason."""
    try:
        return main()
    except (BenchError, FitError, EyeError, TrimError) as error:
        print(f"{what} failed: {error}", file=sys.stderr)
        return 1


def write_level_map(path, levels):
    """CSV of the static optical levels of each (alpha, beta) pair, with ES1, ES2 and RLM."""
    with open(path, "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["alpha", "beta", "level0", "level1", "level2", "level3", "es1", "es2", "static_rlm"])
        for (alpha, beta), values in sorted(levels.items()):
            es1, es2 = eye.inner_shares(values)
            writer.writerow([alpha, beta] + [f"{value:.6g}" for value in (*values, es1, es2, eye.rlm_of_shares(es1, es2))])


def transistor_dut():
    return [top_level(), f'.include "{ROOT}/benches/dut.inc"']


def run_deck(folder, name, lines):
    """Write and run one ngspice deck in `folder`; any ngspice error raises BenchError."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / f"{name}.log").write_text(done.stdout + done.stderr)
    problems = [line for line in (done.stdout + done.stderr).splitlines()
                if re.search(r"^\s*(Error|ERROR|Fatal)|Timestep too small|simulation\(s\) aborted|no such vector", line)]
    if done.returncode != 0 or problems:
        raise BenchError(f"ngspice failed in {name}: {problems[:2] or done.returncode}")
    return done.stdout


class Bench:
    """The driver on the bench board: term and cathode trim, static holds and PRBS7 records.

    `dut` gives the deck lines that place xdut (the transistors by default); `prefix` names
    the decks, so that two benches can share one folder.
    """

    def __init__(self, dut=None, prefix=""):
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.dut = dut if dut is not None else transistor_dut()
        self.prefix = prefix
        self.runs = 0
        self.term = None
        self.cathode = None

    def simulate(self, name, source, control, biased=True):
        """Run one deck and return its log; any ngspice error stops the bench.

        Until the termination code and cathode voltage are known (biased False), the deck runs
        the shared trim of every testbench first.
        """
        self.runs += 1
        name = self.prefix + name
        lines = [f"sawlm step {name}", f'.include "{self.header}"', f'.include "{self.netlist}"',
                 "vdd vdd 0 dc {vdd}", source, f'.include "{ROOT}/benches/board.inc"'] + self.dut
        if not biased:
            lines.append(f'.include "{ROOT}/benches/trim.inc"')
        lines += [".control"]
        if biased:
            lines += [f"alter vcathode dc = {self.cathode!r}"]
        lines += control + [".endc", ".end"]
        return run_deck(self.folder, name, lines)

    def progress(self, text):
        """Append one line to progress.log in the run folder, which `make eye` follows."""
        with open(self.folder / "progress.log", "a") as file:
            file.write(f"{self.prefix}{text} ({self.runs} ngspice runs)\n")

    def trim_bias(self):
        out = self.simulate("bias", "vsource src 0 dc 0 ac 1", [], biased=False)
        values = dict(re.findall(r"(?m)^(term_code|cathode_v|ivcsel_op_ma|term_rin_ohm) = (\S+)", out))
        if len(values) != 4:
            raise BenchError("the bias step printed no term code or cathode voltage")
        self.term = int(values["term_code"])
        self.cathode = float(values["cathode_v"])
        return values

    def trim_figures(self, bias, pga, imod, reached):
        """Figures of the termination, cathode and pga trim."""
        return {"term_code": self.term, "term_rin_ohm": float(bias["term_rin_ohm"]), "cathode_v": self.cathode,
                "pga_code": pga, "pga_imod_ma": imod, "pga_reached": int(reached)}

    def static_levels(self, name, pairs, pga, probe):
        """Quasi-static levels for each (alpha, beta) pair, one transient each, in one ngspice run."""
        order = trim.PALINDROME
        points = stimulus.pwl(order, HOLD_START, symbol_time=HOLD)
        stop = HOLD_START + len(order) * HOLD
        # only the probe is kept, which saves about 5% of the run
        control = [f"save {probe}"]
        for alpha, beta in pairs:
            control += code_lines(self.term, alpha, beta, pga)
            control += [f"tran {STATIC_STEP} {stop:g}", f"wrdata {self.prefix}{name}_{alpha}{beta}.dat {probe}"]
        self.simulate(name, stimulus.source_line(points), control)
        levels = {}
        for alpha, beta in pairs:
            time, values = eye.read_wrdata(self.folder / f"{self.prefix}{name}_{alpha}{beta}.dat")
            levels[alpha, beta] = trim.read_levels(time, values[0], HOLD_START, HOLD)
        return levels

    def modulation(self, pga):
        levels = self.static_levels(f"pga{pga}", [(MID, MID)], pga, "v(ij)")[MID, MID]
        return levels[3] - levels[0]

    def prbs(self, alpha, beta, pga, symbol_time=stimulus.SYMBOL_TIME, name="prbs", step=PRBS_STEP):
        symbols = stimulus.pattern()
        # two symbols past the last one, for the extractor's delay search
        stop = PRBS_START + (len(symbols) + 2.5) * symbol_time
        control = code_lines(self.term, alpha, beta, pga) + ["save v(popt)", f"tran {step} {stop:g}",
                                                             f"wrdata {self.prefix}{name}.dat v(popt)"]
        self.simulate(name, stimulus.source_line(stimulus.pwl(symbols, PRBS_START, symbol_time=symbol_time)), control)
        time, values = eye.read_wrdata(self.folder / f"{self.prefix}{name}.dat")
        return eye.extract(time, values[0], symbols, symbol_time, PRBS_START, lead_in=stimulus.LEAD_IN)
