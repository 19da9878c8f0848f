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
self-biased inverters carry a third of their current. About 40% of that current at ss_cold is a
weak-inversion Vgs over a resistor, which stays nearly constant over the corners, so that at fast
process, 1.32 V and 85 C the path is not fast enough to ring the VCSEL at its lowest level
(doc/headroom.md). Every block is a hand-written ngspice subcircuit, simulated with a Verilog-A VCSEL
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

The figures below come from the CI run of commit 261826a (`.ci/run` in a clean clone with an empty
HOME on 2026-12-22, 8 cores), which took 965 s. sawlm.toml and sawlm_layout.toml ended in
SIGNOFF PASS, and sawlm_modes.toml in SIGNOFF OPEN on its missing layout. The 13 eye runs took
60 CPU minutes of ngspice between them (234 to 305 s each, printed by the eye testbench as
ngspice_cpu_s). PDBUF and the PGA were simulated from their
extracted layouts (capacitance only), and the reference, termination, SIGBUF and CMFB from their
schematics with junction areas and estimated wire loads. The corners are tt (1.20 V, 27 C),
ss_cold (1.08 V, -10 C), ss_hot (1.08 V, 85 C), ff_cold (1.32 V, -10 C) and ff_hot (1.32 V, 85 C,
bcs passives), and the mismatch rows run 8 or 16 fixed-seed samples at tt. ss_cold is the headroom
corner: slow and cold at the lowest supply.

| Row | Limit | Worst | Where | Run |
|---|---|---|---|---|
| PRBS7 symbols misread, every corner and sample | 0 | 0 | every corner and sample | CI |
| Optical RLM, 4 GBd PRBS7, after code trim | at least 0.92 | 0.956 | ff_hot | CI |
| Same, mismatch | at least 0.92 | 0.969 | tt sample 4 | CI |
| Smallest inner eye over mean level spacing | at least 55% | 91.0% | ff_cold | CI |
| Same, mismatch | at least 55% | 90.5% | tt sample 6 | CI |
| Bandwidth, input to junction current | at least 2.8 GHz | 2.91 GHz | ss_cold | CI |
| Modulation at the top PGA code, 6 mA mean | at least 5 mApp | 5.52 mApp | ss_hot | CI |
| CMFB phase margin | at least 60 deg | 72.7 deg | ff_cold | CI |
| `out` from VDD/2, from 1 us after power-up | at most 30 mV | 8.29 mV | ff_hot | CI |
| Same, mismatch | at most 30 mV | 5.34 mV | tt sample 5 | CI |
| Self-biased nodes, change after 1 us | at most 10 mV | 8.37 mV | ss_cold | CI |
| Lowest `out` in every start-up case (project row) | at least -0.3 V | -0.295 V | ss_cold | CI |
| Phase margin of the reference's share loop (project row) | at least 60 deg | 73.9 deg | ff_hot | CI |
| Phase margin of the reference's vbp servo (project row) | at least 60 deg | 145 deg | ff_cold | CI |
| Supply power, cathode supply excluded | at most 45 mW | 25.2 mW | tt | CI |
| Model RLM minus transistor RLM | at most 0.02 | 0.0137 | tt | CI |
| RLM at 6 GBd (model, stretch) | at least 0.95 | 0.955 | tt | CI |
| Input S11 up to 4 GHz (stretch) | at most -10 dB | -6.92 dB, missed and listed | tt | CI |

Chosen codes and eye figures of the same run:

| Corner | term | Input resistance | Cathode | pga | alpha, beta | Static RLM | PRBS7 RLM | Inner eye | Wander |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 48.3 ohm | -1.412 V | 12 | 3, 4 | 0.998 | 0.994 | 91.8% | 1.28% |
| ss_cold | 5 | 52.0 ohm | -1.507 V | 14 | 2, 4 | 0.977 | 0.976 | 92.3% | 1.21% |
| ss_hot | 5 | 49.3 ohm | -1.417 V | 14 | 4, 4 | 0.966 | 0.958 | 93.1% | 1.18% |
| ff_cold | 1 | 46.4 ohm | -1.387 V | 11 | 3, 3 | 0.979 | 0.970 | 91.0% | 1.40% |
| ff_hot | 0 | 51.6 ohm | -1.297 V | 10 | 4, 3 | 0.990 | 0.956 | 91.0% | 1.43% |

Over the 8 mismatch samples at tt the eye chose alpha 2 to 4 with beta 3 to 5 at pga 11 to 13,
and read PRBS7 RLM 0.969 to 0.989. The best pair lies inside the code range at every corner and
sample, and beta's chosen code is 3 or 4 at every corner. At the fast corners the PRBS7 RLM lies
below the static one (0.034 at ff_hot, 0.009 at ff_cold), because the VCSEL's light at its lowest
level undershoots after each fall, the more the larger the step; the junction current itself
reaches its static levels. The pair is chosen from the static map, as the specification
prescribes, and the gap is listed with the design targets that are not met (signoff/pending). The
start-up runs at the five corners read 3.1 to 8.3 mV at `out` and 0.2 to 8.4 mV on the
self-biased nodes, and the 16 samples 2.3 to 5.3 mV and 0.2 to 6.8 mV. The model testbench
trimmed the model on its own to the transistors' pair (3, 4) at pga 12 and read RLM 0.981 against
their 0.995.

The drawn blocks alone (`signoff run signoff/sawlm_layout.toml`, same CI run) pass DRC with no
violation and match LVS, and the run ends in SIGNOFF PASS. PDBUF alone reaches 5.76 GHz at
ss_cold against the 5.6 GHz stage pole that the plan budgets, and the PGA alone gives 6.37 mApp at
ss_cold (at least 5). The planted faults are caught in the same run: the layout fault by LVS, the
CMFB's swapped error-amplifier inputs by the startup row and a digit dropped from SIGBUF's load
NMOS width by the bandwidth row. The drawn blocks' configuration runs the first four corners.

The supply supervisor is built so far as a block of its own (`signoff run
signoff/sawlm_modes.toml`, same CI run, SIGNOFF OPEN only because it has no layout yet). It trips
at 0.997 to 0.998 V rising and 0.967 to 0.969 V falling, with 29 to 30 mV of hysteresis, at the
four corners, and the mean plus or minus three sigma of 16 samples at ss_cold and ff_cold lies
within 0.940 to 1.029 V (doc/supervisor.md). It is not wired into the driver, and the laser-disable
pin and either supply order are not built yet (signoff/pending).

The PRBS7 eye at tt of the same run, drawn from its record by `python3 -m sawlm.plot` (`make eye`
runs the testbench and draws it again):

![Optical eye at tt](doc/eye_tt.png)

Only a run whose last line reads `SIGNOFF PASS` is signed off. Rows and design targets that are not
met yet, and parts of the specification not built yet, are listed in `signoff/pending`, which CI
prints. The crossings of the ranges (slow and cold at 1.20 V, fast and hot at 1.08 V, passives
against transistors) are in doc/crossings.md; the fast crossing with wcs passives misses the RLM
row and is listed.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.20 V, 1.08 to 1.32 V |
| vss | ground | |
| in | input | PAM-4 from a 50 ohm source, AC-coupled on the board (at most 2.2 nF); self-biased at the NMOS Vgs of the reference density, 0.56 to 0.61 V |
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
| benches/ | ngspice testbenches, the shared board, DUT and trim includes, the eye and model testbenches `eye.py` and `model.py`, the reference's loop testbench `bias_loop.py`, the block testbenches of the drawn blocks, the PDBUF bias deck, and the configurations outside CI (crossings, model records, datasheet curves) |
| sawlm/ | Python: PRBS7 pattern, source waveforms, eye extractor, code search, deck runner, block fits of the model, plots |
| tests/ | pytest; `tests/cases/` holds inputs written here, `tests/faults/` the planted faults |
| signoff/ | `sawlm.toml` (every row of the specification), `sawlm_layout.toml` (the drawn blocks alone), `sawlm_modes.toml` (the blocks of the operating modes alone, so far the supply supervisor), the locked limits and the pending list |
| doc/ | datasheet, design review table, design failure notes, block notes (PDBUF, CMFB, supply supervisor, layout), crossings, model records, datasheet curves, plots |

## How the trim works

Every testbench first picks the termination code whose input resistance at 100 MHz is nearest
50 ohm. It then sets the cathode voltage for 6.0 mA on a reference VCSEL alone, its anode held at
VDD/2 through its bond wire (`benches/trim.inc`). That voltage is the corner's setting, the same for
every mismatch sample, so the CMFB offset, which has no trim, reaches the levels. The eye testbench
then takes the smallest pga code whose static modulation reaches 5.0 mApp at alpha 4 and beta 4 (or
code 15, with its modulation printed, when none does), starting from the code nearest to the one
that a modulation proportional to the code would need. It then picks the alpha and beta pair with the best RLM of
the four static optical levels. The codes hold the rows only at the temperature and supply where
they were trimmed: a pair trimmed at 27 C and 1.2 V and held can miss the RLM row at 85 C and
1.08 V, because the VCSEL's compression moves with temperature, so the user's system trims the
codes again from its optical levels as the die temperature moves. The inner levels' shares ES1 and ES2 follow a quadratic in the two
codes closely, so the search runs a 3 x 3 grid at codes 0, 4 and 7, fits the quadratic, runs the
four pairs with the best predicted RLM, and refits until the best predicted pair has been run,
usually 13 pairs (`SAWLM_SEARCH=full` runs all 64, for one-off maps). The testbench writes a line
to `progress.log` in its run folder after each step, which `make eye` shows as it runs. The answer is always a pair that was simulated. A static level is read from quasi-static holds of 1 ns in the order 1, 3, 0, 2, 2, 0, 3, 1,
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
