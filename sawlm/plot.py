"""Datasheet plots: the optical eye, the small-signal response at the corners and the static levels."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.ticker  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from .eye import EyeError, read_wrdata, rlm  # noqa: E402
from .stimulus import LEAD_IN, SYMBOL_TIME, pattern  # noqa: E402

PRBS_START = 2e-9
ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
REFERENCE_HZ = 100e6
TABLE_GHZ = (0.5, 1.0, 2.0, 2.8, 4.0, 8.0, 16.0)
LEVEL_COLUMNS = ("level0", "level1", "level2", "level3")


class PlotError(ValueError):
    """A run file that cannot give a plot."""


# small-signal response

def read_response(path):
    """Frequency (Hz) and junction current magnitude (mA/V) from the ac bench's wrdata file."""
    try:
        frequency, values = read_wrdata(path)
    except EyeError as error:
        raise PlotError(str(error)) from error
    if len(values) != 1:
        raise PlotError(f"{path}: expected one vector (the gain), found {len(values)}")
    gain = values[0]
    if frequency[0] <= 0 or (gain <= 0).any():
        raise PlotError(f"{path}: frequency and gain must be positive")
    return frequency, gain


def response_figures(frequency, gain, reference=REFERENCE_HZ):
    """Gain at the reference frequency, -3 dB bandwidth (GHz) and peaking (dB), as the ac bench measures them.

    The bandwidth is the first falling crossing of the reference gain over root two, interpolated
    linearly between points as ngspice's meas does.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=float)
    if not frequency[0] <= reference <= frequency[-1]:
        raise PlotError(f"reference {reference:g} Hz lies outside the sweep, {frequency[0]:g} to {frequency[-1]:g} Hz")
    reference_gain = float(np.interp(reference, frequency, gain))
    corner = reference_gain / math.sqrt(2)
    falls = np.flatnonzero((gain[:-1] >= corner) & (gain[1:] < corner) & (frequency[1:] > reference))
    if not falls.size:
        raise PlotError(f"the gain never falls below {corner:.4g}, 3 dB under its value at {reference:g} Hz")
    index = falls[0]
    share = (gain[index] - corner) / (gain[index] - gain[index + 1])
    bandwidth = frequency[index] + share * (frequency[index + 1] - frequency[index])
    return {"gain_ma_per_v": reference_gain, "bw_ghz": bandwidth / 1e9,
            "peaking_db": 20 * math.log10(gain.max() / reference_gain)}


def read_printed(path):
    """Figures that a run printed as "name = number"; the last value of a name wins."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot read the run's log ({error})") from error
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text):
        try:
            figures[name] = float(value)
        except ValueError:
            raise PlotError(f"{path}: {name} = {value} is not a number") from None
    return figures


def bandwidth_limit(limits=ROOT / "signoff" / "sawlm.limits.toml"):
    rows = tomllib.loads(Path(limits).read_text()).get("spec", [])
    found = [row["min"] for row in rows if row.get("figure") == "ac.bw_ghz" and "min" in row]
    if not found:
        raise PlotError(f"{limits}: no minimum for ac.bw_ghz")
    return found[0]


def plot_ac(runs, output, table=None, corners=CORNERS):
    """Response of each corner's ac run under `runs`, normalised to 100 MHz, checked against its printed figures."""
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    rows = []
    for corner in corners:
        folder = Path(runs) / "spec" / "ac" / corner
        frequency, gain = read_response(folder / "ac_response.dat")
        found = response_figures(frequency, gain)
        printed = read_printed(folder / "run.log")
        for name in ("bw_ghz", "peaking_db", "gain_ma_per_v"):
            if name not in printed:
                raise PlotError(f"{folder}: the run printed no {name}")
            if abs(found[name] - printed[name]) > 1e-3 * max(1.0, abs(printed[name])):
                raise PlotError(f"{folder}: {name} from the data is {found[name]:.5g}, the run printed {printed[name]:.5g}")
        decibels = 20 * np.log10(gain / found["gain_ma_per_v"])
        axes.semilogx(frequency / 1e9, decibels, label=f"{corner}: {found['bw_ghz']:.2f} GHz")
        rows.append((corner, found, np.interp(np.array(TABLE_GHZ) * 1e9, frequency, decibels)))

    limit = bandwidth_limit()
    axes.axvline(limit, color="black", linestyle="--", linewidth=1)
    axes.axhline(-3, color="grey", linestyle=":", linewidth=1)
    axes.annotate(f"{limit:g} GHz limit at ss_cold", (limit, -36), xytext=(4, 0), textcoords="offset points", fontsize=8)
    axes.set_xlim(REFERENCE_HZ / 1e9, 30)
    axes.set_ylim(-40, 6)
    axes.xaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("junction current / value at 100 MHz (dB)")
    axes.set_title(f"Small-signal response, source to VCSEL junction, pga 15 ({Path(runs).name})", fontsize=10)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)

    if table:
        lines = ["| Corner | Gain at 100 MHz (mA/V) | Bandwidth (GHz) | Peaking (dB) | "
                 + " | ".join(f"{ghz:g} GHz (dB)" for ghz in TABLE_GHZ) + " |",
                 "|---" * (4 + len(TABLE_GHZ)) + "|"]
        for corner, found, decibels in rows:
            lines.append(f"| {corner} | {found['gain_ma_per_v']:.3f} | {found['bw_ghz']:.3f} | {found['peaking_db']:.2f} | "
                         + " | ".join(f"{value:.2f}" for value in decibels) + " |")
        Path(table).write_text("\n".join(lines) + "\n")
    return rows


# static levels

def read_levels(path):
    """Static optical levels (mW) by (alpha, beta) from the levels bench's CSV."""
    try:
        with open(path, newline="") as file:
            records = list(csv.DictReader(file))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise PlotError(f"{path}: cannot read the levels file ({error})") from error
    if not records:
        raise PlotError(f"{path}: no rows")
    missing = {"alpha", "beta", *LEVEL_COLUMNS} - set(records[0])
    if missing:
        raise PlotError(f"{path}: columns {sorted(missing)} are missing")
    levels = {}
    for number, record in enumerate(records, 2):
        try:
            pair = (int(record["alpha"]), int(record["beta"]))
            values = tuple(float(record[column]) for column in LEVEL_COLUMNS)
        except (TypeError, ValueError):
            raise PlotError(f"{path}:{number}: a code or level is missing or not a number") from None
        if not all(code in range(8) for code in pair):
            raise PlotError(f"{path}:{number}: codes {pair} lie outside 0 to 7")
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: level is not finite")
        if pair in levels:
            raise PlotError(f"{path}:{number}: pair {pair} appears twice")
        levels[pair] = values
    return levels


def plot_levels(path, output, table=None, log=None, title="tt", middle=4):
    """Two panels: the levels against alpha at beta `middle`, and against beta at alpha `middle`."""
    levels = read_levels(path)
    sweeps = (("alpha", [(code, middle) for code in range(8)]), ("beta", [(middle, code) for code in range(8)]))
    for name, pairs in sweeps:
        absent = [pair for pair in pairs if pair not in levels]
        if absent:
            raise PlotError(f"{path}: the {name} sweep lacks pairs {absent}")
    printed = read_printed(log) if log else {}
    trim = ", ".join(text.format(printed[key]) for key, text in
                     (("term_code", "term {:.0f}"), ("cathode_v", "cathode {:.3f} V"), ("pga_code", "pga {:.0f}"))
                     if key in printed)

    figure, panels = plt.subplots(1, 2, figsize=(7.6, 3.6), dpi=100, sharey=True)
    for axes, (name, pairs) in zip(panels, sweeps):
        codes = range(8)
        for level in range(4):
            axes.plot(codes, [levels[pair][level] for pair in pairs], marker="o", markersize=3, label=f"level {level}")
        other = "beta" if name == "alpha" else "alpha"
        axes.set_xlabel(f"{name} code ({other} {middle})")
        axes.set_xticks(list(codes))
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("optical power (mW)")
    handles, labels = panels[0].get_legend_handles_labels()
    figure.legend(handles[::-1], labels[::-1], fontsize=8, loc="center right")
    figure.suptitle(f"Static optical levels, {title}" + (f"\n{trim}" if trim else ""), fontsize=10)
    figure.tight_layout(rect=(0, 0, 0.87, 1))
    figure.savefig(output)
    plt.close(figure)

    if table:
        lines = ["| alpha | beta | Level 0 (mW) | Level 1 (mW) | Level 2 (mW) | Level 3 (mW) | Static RLM |",
                 "|---|---|---|---|---|---|---|"]
        shown = [pair for _, pairs in sweeps for pair in pairs]
        for pair in dict.fromkeys(shown):
            values = levels[pair]
            lines.append(f"| {pair[0]} | {pair[1]} | " + " | ".join(f"{value:.4f}" for value in values)
                         + f" | {rlm(values):.4f} |")
        Path(table).write_text("\n".join(lines) + "\n")
    return levels


# optical eye


def find_record(root):
    found = sorted(Path(root).glob("**/eye/**/prbs.dat"), key=lambda path: path.stat().st_mtime)
    if not found:
        raise SystemExit(f"no eye record (prbs.dat) under {root}: run the eye testbench first")
    return found[-1]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["ac"]:
        parser = argparse.ArgumentParser(prog="python3 -m sawlm.plot ac",
                                         description="plot the ac runs of the corners")
        parser.add_argument("runs", help="--out folder of the ac run")
        parser.add_argument("--output", default="doc/ac_corners.png")
        parser.add_argument("--table", help="markdown table of the plotted figures")
        arguments = parser.parse_args(argv[1:])
        plot_ac(arguments.runs, arguments.output, arguments.table)
        print(f"wrote {arguments.output} from {arguments.runs}")
        return 0
    if argv[:1] == ["levels"]:
        parser = argparse.ArgumentParser(prog="python3 -m sawlm.plot levels",
                                         description="plot the static levels against alpha and beta")
        parser.add_argument("runs", help="--out folder of the levels run")
        parser.add_argument("--corner", default="tt")
        parser.add_argument("--output", default="doc/levels_alpha_beta.png")
        parser.add_argument("--table", help="markdown table of the plotted levels")
        arguments = parser.parse_args(argv[1:])
        run = Path(arguments.runs) / "spec" / "levels" / arguments.corner
        plot_levels(run / "levels.csv", arguments.output, arguments.table, log=run / "command.log",
                    title=f"{arguments.corner}, {Path(arguments.runs).name}")
        print(f"wrote {arguments.output} from {run}")
        return 0

    parser = argparse.ArgumentParser(description="plot the optical eye of the last eye testbench run")
    parser.add_argument("--record", help="prbs.dat of an eye run (default: the newest under build/ and spec/)")
    parser.add_argument("--output", default="doc/eye_tt.png")
    arguments = parser.parse_args(argv)

    record = Path(arguments.record) if arguments.record else max(
        (find_record(root) for root in ("build", "spec") if Path(root).exists()), key=lambda path: path.stat().st_mtime)
    time, values = read_wrdata(record)
    light = values[0]

    # two symbol times a trace, from the first measured symbol
    begin = PRBS_START + LEAD_IN * SYMBOL_TIME
    end = PRBS_START + len(pattern()) * SYMBOL_TIME
    window = 2 * SYMBOL_TIME
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for start in np.arange(begin, end - window, SYMBOL_TIME):
        inside = (time >= start) & (time <= start + window)
        axes.plot((time[inside] - start) * 1e12, light[inside], color="tab:blue", alpha=0.15, linewidth=0.8)
    axes.set_xlabel("time (ps)")
    axes.set_ylabel("optical power (mW)")
    axes.set_title(f"PRBS7 PAM-4 optical eye, 4 GBd ({record.parent.name})")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output} from {record}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except PlotError as error:
        sys.exit(f"error: {error}")
