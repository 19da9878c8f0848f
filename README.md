# sawlm

sawlm is a PAM-4 VCSEL driver macro for IHP SG13G2, for the transmitter lanes of short-reach
optical links at 4 GBd (8 Gb/s) into an 850 nm multimode VCSEL. The signal path is built from
CMOS inverters on sg13_lv devices at 1.2 V, so it is linear and cheap in power, but the VCSEL's
light compresses at high current. A gm/gm buffer shaped by two 3-bit codes (alpha and beta)
bends the electrical levels so that the four optical levels come out evenly spaced, and the codes
are trimmed at each corner. The buffer's driver gates are coupled through MIM capacitors and biased
from replica legs that the codes switch: alpha moves the transition point and beta sets the
large-signal gain. Every linear stage takes its current from a constant-gm reference rather than
from its trip point, so the path keeps its speed at slow process, 1.08 V and -10 C, where
self-biased inverters carry a third of their current (doc/headroom.md). Every block is a hand-written ngspice subcircuit, simulated with a Verilog-A VCSEL
model compiled by OpenVAF, and the buffer and the output PGA are drawn in KLayout. The datasheet
is doc/datasheet.md.

## Block diagram

```
                       alpha[2:0] beta[2:0]          pga[3:0]
                                |                       |
in --+--- sawlm_sigbuf --- sawlm_pdbuf ------------ sawlm_pga ---------+--- out (VCSEL anode)
     |    gm/gm stage      pre-distorting gm/gm     15 inverter units  |
     |                     stage                                       |
 sawlm_term                                                       sawlm_cmfb
 1/gm                                                             holds out at VDD/2,
     |                                                            sources the mean current
 term[2:0]

 sawlm_bias: constant-gm reference, vbn and vbp to the termination, SIGBUF, PDBUF and the PGA
```

The path inverts three times, so the light falls as the input voltage rises: the testbenches
drive optical symbol k as input level 3 - k. CMFB holds the DC of `out` at VDD/2 and sources the
VCSEL's mean current, so the PGA carries only the modulation.

## Results

Every figure below is from the CI run of commit 2246f22 (`.ci/run` in a clean clone with an empty
HOME on 2026-12-21, 8 cores, 29 minutes), copied from the `spec/table.md` of its `signoff run
signoff/sawlm.toml`, which ends in SIGNOFF PASS. PDBUF and the PGA were simulated from their
extracted layouts (capacitance only), and the termination, SIGBUF and CMFB from their schematics
with junction areas and estimated wire loads; signoff's status words ("on the schematic") refer to
the configuration's kind. The model rows compare the behavioural model with the transistors. The
corners are tt (1.20 V, 27 C), ss_cold (1.20 V, -10 C), ss_hot (1.08 V, 85 C) and ff_cold
(1.32 V, -10 C), and the mismatch rows run 8 or 16 fixed-seed samples at tt. The transistor rows
read the same as in the CI runs of commits afa3975 and 95d44cf, and the CI run of commit 1cefd76,
which shared the benches' code-pin and level-map writers, gave the same table in 1676 s.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS7 PAM-4 symbols misread from the optical eye, typical corner | at most 0 | 0 |  | tt | 0 | 0 | met |
| PRBS7 PAM-4 symbols misread from the optical eye, every corner | at most 0 | 0 |  | tt | 0 | 0 | met |
| Optical RLM, 4 GBd PRBS7, after code trim | at least 0.92 | 0.94205 |  | ss_cold | 0.94205 | 0.97852 | met |
| Optical RLM, 4 GBd PRBS7, after code trim, mismatch | at least 0.92 | 0.96903 |  | tt sample 5 | 0.96903 | 0.98954 | met |
| Smallest inner-eye height over mean level spacing | at least 55 | 91.45 | % | ff_cold | 91.45 | 95.215 | met |
| Smallest inner-eye height over mean level spacing, mismatch | at least 55 | 91.911 | % | tt sample 5 | 91.911 | 93.55 | met |
| Bandwidth, input to VCSEL junction current | at least 2.8 | 3.0146 | GHz | ss_cold | 3.0146 | 3.0146 | met |
| Modulation current (peak to peak) at the top PGA code, 6 mA mean | at least 5 | 5.2278 | mA | ss_hot | 5.2278 | 5.2278 | met |
| CMFB loop phase margin | at least 60 | 72.688 | deg | ff_cold | 72.688 | 83.226 | met |
| Output distance from VDD/2, from 1 us after power-up | at most 30 | 11.204 | mV | ff_cold | 3.4749 | 11.204 | met |
| Output distance from VDD/2, from 1 us after power-up, mismatch | at most 30 | 8.3361 | mV | tt sample 8 | 5.566 | 8.3361 | met |
| Self-biased nodes (input termination, gm/gm stage outputs), change after 1 us | at most 10 | 5.2853 | mV | ff_cold | 4.9194 | 5.2853 | met |
| Supply power, cathode supply excluded | at most 45 | 24.32 | mW | tt | 24.32 | 24.32 | met |
| Model RLM minus transistor RLM (magnitude), 4 GBd PRBS7 | at most 0.02 | 0.0061908 |  | tt | 0.0061908 | 0.0061908 | met |
| Optical RLM at 6 GBd PRBS7 (model) | at least 0.95 | 0.95996 |  | tt | 0.95996 | 0.95996 | met (stretch) |
| Input S11 up to 4 GHz | at most -10 | -10.999 | dB | tt | -10.999 | -10.999 | met (stretch) |

Chosen codes and eye figures of the same run:

| Corner | pga | alpha, beta | Static RLM | PRBS7 RLM | Inner eye | Wander |
|---|---|---|---|---|---|---|
| tt | 10 | 4, 3 | 0.986 | 0.979 | 92.6% | 1.08% |
| ss_cold | 12 | 2, 1 | 0.984 | 0.942 | 91.6% | 1.32% |
| ss_hot | 15 | 3, 1 | 0.970 | 0.971 | 95.2% | 0.93% |
| ff_cold | 7 | 4, 2 | 0.983 | 0.968 | 91.5% | 1.09% |

Over the 8 mismatch samples the eye chose alpha 4 with beta 3 or 4 at pga 10 or 11. At ss_cold
the PRBS7 RLM is 0.04 below the static one, because the PRBS7 record carries more even order than
the static holds there; the pair is chosen from the static map, as the specification prescribes,
and the gap is listed.

The model testbench fits the behavioural model (`models/sawlm_model.va`) from block runs at tt,
trims the model on its own static levels, which gave the eye testbench's codes (term 2, pga 10,
alpha 4, beta 3), and runs the PRBS7 pattern on the model and on the transistors at those codes:
RLM 0.9845 against 0.9784, inner eye 93.3% against 92.6%, no symbol error on either, and 0.960 on
the model at 6 GBd. The second planted circuit fault, the SIGBUF load NMOS drawn at the load
PMOS's width, is caught by the modulation row. The datasheet (doc/datasheet.md) gives the trim at
every corner, the power of each block, the curves and how to use the model, and
doc/model_records.md the model's PRBS7 records at 4, 6 and 8 GBd over every code pair.

The drawn blocks alone (`signoff run signoff/sawlm_layout.toml`, same CI run) pass DRC with no
violation and match LVS. The PGA alone gives 5.48 mApp at ss_hot (at least 5), and the planted
layout fault is caught by LVS. PDBUF alone reaches 4.90 GHz at ss_cold against the 5.6 GHz stage
pole that the plan budgets, which is listed as open; the whole path meets its row at 3.01 GHz.
The planted CMFB fault reads 445 to 800 mV in the startup testbench at the four corners, and the
planted SIGBUF fault 3.77 mApp in the modulation row at ss_hot. An eye run took 11 to 17 minutes,
a startup run 2.1 to 5.1 minutes and the model testbench 5.8 minutes, with each configuration
running ten at a time on the eight cores (CI used 184 CPU minutes in 1759 s).

The PRBS7 eye at tt of the same run, drawn from its record by `python3 -m sawlm.plot` (`make eye`
runs the testbench and draws it again):

![Optical eye at tt](doc/eye_tt.png)

Only a run whose last line reads `SIGNOFF PASS` is signed off. Rows that are not met yet, and parts
of the specification not built yet, are listed in `signoff/pending`, which CI prints. The crossings
of the ranges (slow and cold at 1.08 V, fast and hot at 1.08 V, passives against transistors) are
in doc/crossings.md.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.20 V, 1.08 to 1.32 V |
| vss | ground | |
| in | input | PAM-4 from a 50 ohm source, AC-coupled on the board (at most 2.2 nF); self-biased at the NMOS Vgs of the reference density, 0.54 to 0.61 V |
| out | output | VCSEL anode through the pad and bond wire; DC held at VDD/2 |
| term[2:0] | input | termination code, binary; sets the 1/gm input resistance to 50 ohm |
| alpha[2:0] | input | transition-point code of the pre-distorting buffer |
| beta[2:0] | input | large-signal gain code of the pre-distorting buffer |
| pga[3:0] | input | modulation current code, binary, 15 is the largest |

Code pins are static CMOS levels. The cathode supply must be on before vdd ramps (doc/cmfb.md
shows what happens the other way round).

## Using it

The project needs ngspice 45, OpenVAF, KLayout with its Python module, Magic and netgen, the IHP
SG13G2 PDK under `$PDK_ROOT`, Python 3 and the `signoff` command, the project's sign-off tool
(`signoff help`). Two commands do all the set-up on a
fresh machine:

```
make eye      # draws the core, trims and runs the PRBS7 eye at the typical corner, writes doc/eye_tt.png
make check    # pytest, then signoff run on every configuration in signoff/, then the open items
```

`.ci/run` calls `make check`. While designing, one testbench at one corner runs with
`signoff sim signoff/sawlm.toml BENCH --corner tt --samples 0`. `make layout` writes the drawn
blocks' GDS to build/gds/, `make layout-plot` their pictures, `make crossings` the crossings
record, `make model-records` the long PRBS7 records on the model, and `make datasheet-plots` the
datasheet's response and level curves.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, and the top level `sawlm.spice` with its wire loads |
| models/ | the VCSEL model `vcsel.va` and the driver's behavioural model `sawlm_model.va` |
| layout/ | one KLayout script for each drawn block (PDBUF and PGA), their shared layer table and helpers `kit.py`, and the plot script |
| benches/ | ngspice testbenches, the shared board, DUT and trim includes, the eye and model testbenches `eye.py` and `model.py`, the block testbenches of the drawn blocks, the PDBUF bias deck, and the configurations outside CI (crossings, model records, datasheet curves) |
| sawlm/ | Python: PRBS7 pattern, source waveforms, eye extractor, code search, deck runner, block fits of the model, plots |
| tests/ | pytest; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| signoff/ | `sawlm.toml` (every row of the specification), `sawlm_layout.toml` (the drawn blocks alone), the locked limits and the pending list |
| doc/ | datasheet, design review table, design failure notes, block notes (PDBUF, CMFB, layout), crossings, model records, datasheet curves, plots |

## How the trim works

Every testbench first picks the termination code whose input resistance at 100 MHz is nearest
50 ohm. It then sets the cathode voltage for 6.0 mA on a reference VCSEL alone, its anode held at
VDD/2 through its bond wire (`benches/trim.inc`). That voltage is the corner's setting, the same for
every mismatch sample, so the CMFB offset, which has no trim, reaches the levels. The eye testbench
then takes the smallest pga code whose static modulation reaches 5.0 mApp at alpha 4 and beta 4 (or
code 15, with its modulation printed, when none does), starting from the code nearest to the one
that a modulation proportional to the code would need. It then picks the alpha and beta pair with the best RLM of
the four static optical levels. The inner levels' shares ES1 and ES2 follow a quadratic in the two
codes closely, so the search runs a 3 x 3 grid at codes 0, 4 and 7, fits the quadratic, runs the
four pairs with the best predicted RLM, and refits until the best predicted pair has been run,
usually 13 pairs (`SAWLM_SEARCH=grid` runs the older grid and hill climb, `SAWLM_SEARCH=full` all
64). The answer is always a pair that was simulated. A static level is read from quasi-static holds of 1 ns in the order 1, 3, 0, 2, 2, 0, 3, 1,
and each level is the mean of its two holds, which cancels CMFB's slow drift. One PRBS7 PAM-4
transient at 4 GBd then runs at that pair and the extractor reports RLM (IEEE 802.3 clause
120D.3.2), the inner-eye height and the symbol errors. The eye testbench writes its static map of the
simulated pairs to `static_map.csv` in its run folder.

## Drawn core

PDBUF and the PGA are drawn from the kit's PCells by one short KLayout script each, and every row of
`signoff/sawlm.toml` simulates their extracted netlists (capacitance only). The PGA's 15 units and a
dummy sit in a 4 x 4 common-centroid array. In PDBUF each driver sits beside its replica and each
code bit's mirror legs are fingers of one unit device. doc/layout.md describes both.

| PGA | PDBUF |
|---|---|
| ![PGA layout](doc/layout_pga.png) | ![PDBUF layout](doc/layout_pdbuf.png) |
