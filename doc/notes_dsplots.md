# Datasheet curves: ac response at the corners and static levels

Two measured curves for the datasheet are made by `make datasheet-plots`, outside CI. It needs
`make osdi layout` first (the target depends on both), runs two signoff simulations one after the
other and writes the plots and a table of the plotted numbers to doc. The whole target took about
8 minutes on 3 cores. PDBUF and the PGA are simulated from their extracted layouts (capacitance
only), and the termination, SIGBUF and CMFB from their schematics.

| Output | Made from |
|---|---|
| ac_corners.png | `signoff sim signoff/sawlm.toml ac --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --out build/signoff/datasheet-ac -j 3`, then `python3 -m sawlm.plot ac build/signoff/datasheet-ac --output doc/ac_corners.png` |
| levels_alpha_beta.png | `signoff sim benches/datasheet.toml levels --corner tt --samples 0 --out build/signoff/datasheet-levels -j 1`, then `python3 -m sawlm.plot levels build/signoff/datasheet-levels --output doc/levels_alpha_beta.png` |
| datasheet_curves.md | both, with the commit and date of the run and the figures each run printed |

The figures below are from the run of commit d965f20, as given in Datasheet curves. Two earlier runs of
the same benches while building this gave the same numbers to every printed digit.

## Small-signal response

The ac testbench already measured the response from the 50 ohm source to the VCSEL junction
current at pga 15. It now also writes `ac_response.dat` (frequency and magnitude in mA/V, wrdata
columns) into each corner's run folder, `build/signoff/datasheet-ac/spec/ac/<corner>/`. Its printed
figures are unchanged. The plot normalises each curve to its value at 100 MHz and marks the
2.8 GHz limit, which it reads from the specification's limits file. Before plotting, the plot
recomputes the gain, bandwidth and peaking from the data file and stops if any of them differs
from what the run printed by more than 0.1%. A corner that printed nothing therefore fails the
target.

| Corner | Gain at 100 MHz (mA/V) | Bandwidth (GHz) | Peaking (dB) |
|---|---|---|---|
| tt | 12.995 | 5.21 | 0.48 |
| ss_cold | 11.444 | 3.01 | 0.00 |
| ss_hot | 9.284 | 2.30 | 0.00 |
| ff_cold | 17.228 | 7.99 | 1.94 |

signoff's run exits 1. This is expected: with `--corner` it judges the bandwidth row at every
corner named, and ss_hot is at 2.30 GHz, while the specification sets the row at ss_cold only
(3.01 GHz there, 0.21 GHz of margin). The target records the exit status in the table and goes
on, because the plot itself checks every corner's figures. The datasheet should still state the
ss_hot figure, since that is the modulation condition and a reader will see it under the line.

The ff_cold peaking is now 1.94 dB. The failure notes give 1.75 dB for the 240 ohm gate resistors,
so the figure moved with some later change.

## Static optical levels

The levels testbench (`benches/levels.py`, in `benches/datasheet.toml`, which includes the
project's configuration and adds the one testbench with the same five cells as the eye testbench)
uses the same steps as the eye testbench's trim. It trims the termination code and cathode
voltage, picks the smallest pga code whose junction modulation reaches 5 mApp at alpha 4 and
beta 4 (`trim.choose_pga` on `Bench.modulation`), then reads the quasi-static optical levels of
the 15 pairs of the two sweeps in one ngspice run (`Bench.static_levels` on `v(popt)`). It writes
`levels.csv` (levels in mW, ES1, ES2 and static RLM for each pair) into its run folder and prints
these figures:

| Figure | Value |
|---|---|
| term_code | 2 |
| cathode_v | -1.412 V |
| pga_code | 10 (5.28 mApp, reached) |
| level 0 over both sweeps | 1.277 to 1.957 mW |
| level 3 over both sweeps | 3.801 to 4.582 mW |
| static RLM over both sweeps | 0.806 to 0.986 |
| ngspice runs | 6 (bias, four pga probes, the sweep) |

alpha moves the two outer levels up together by about 0.15 and 0.2 mW over its range while
the inner levels move by only 0.02 and 0.04 mW, which shifts the transition point and gives the sharp RLM
peak at alpha 4 (0.979). beta opens the outer levels against the inner ones: the outer spacing
goes from 1.84 mW at beta 0 to 3.30 mW at beta 7. Along the beta sweep the best static RLM is at
beta 3 (0.986), next to the mid code.

## Code

| File | Contents |
|---|---|
| benches/ac.sp | one `wrdata ac_response.dat gain` line |
| benches/levels.py, benches/datasheet.toml | the levels testbench and its configuration outside CI |
| sawlm/plot.py | `read_response`, `response_figures`, `read_printed`, `read_levels`, `plot_ac` and `plot_levels`, with `ac` and `levels` subcommands; with no subcommand it still draws the eye |
| tests/test_plot.py | known answers (one pole, a second-order peak) and missing or garbled files |
| Makefile | the `datasheet-plots` target |
