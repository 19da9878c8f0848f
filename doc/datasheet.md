# sawlm datasheet

sawlm is a PAM-4 VCSEL driver macro for IHP SG13G2. It takes a 4 GBd PAM-4 signal from a 50 ohm
source and drives the anode of an 850 nm multimode VCSEL with four current levels, so that the
four optical levels come out evenly spaced. The signal path is built from CMOS inverters on
sg13_lv devices at 1.2 V. It is linear, but the VCSEL's light compresses at high current, so a
pre-distorting gm/gm buffer (PDBUF) bends the levels back. Two 3-bit codes shape it: alpha moves
its transition point and beta sets its large-signal gain. The codes, the termination and the
modulation current are trimmed at each corner from the four static optical levels, and hold only
at the temperature and supply where they were trimmed (Trim).

The macro has no logic and no clock. Every code pin is a static CMOS level that the user's
register drives, and each block buffers its own code bits. The user chip provides the cathode
supply of the VCSEL and sets it so that the mean VCSEL current is 6 mA.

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

The path inverts three times, so the light falls as the input voltage rises. A transmitter that
sends optical symbol k drives input level 3 - k. CMFB holds the DC of `out` at VDD/2 through a
slow loop and sources the VCSEL's mean current, so the PGA carries only the modulation.

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdd | supply | 1.20 V, 1.08 to 1.32 V |
| vss | ground | |
| in | input | PAM-4 from a 50 ohm source, AC-coupled on the board (at most 2.2 nF); self-biased at the NMOS Vgs of the reference density, 0.56 to 0.61 V |
| out | output | VCSEL anode, through the pad and bond wire; DC held at VDD/2 |
| term[2:0] | input | termination code, binary; more code, lower input resistance |
| alpha[2:0] | input | transition-point code of PDBUF; a step moves the two inner optical levels in opposite directions |
| beta[2:0] | input | large-signal gain code of PDBUF; low codes expand the outer levels, high codes compress them |
| pga[3:0] | input | modulation current code, binary, 15 units at code 15 |

## Operating conditions and board

| Quantity | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -10 to 85 C |
| Symbol rate | 4 GBd (8 Gb/s); 6 GBd shown on the model |
| Input swing at `in` | 300 mVpp, four equally spaced levels (600 mVpp open circuit from 50 ohm), 40 ps edges |
| Board coupling at `in` | at most 2.2 nF in series with the source |
| Pads and bond wires | 150 fF of pad and 0.5 nH of bond wire at `in` and at `out` |
| VCSEL | 850 nm multimode, about 60 ohm and 16 GHz at 6 mA (the model in models/vcsel.va) |
| VCSEL mean current | 6.0 mA, set by the cathode voltage (about -1.41 V at tt) |
| Modulation | at least 5.0 mApp of junction current at the trimmed pga code |

The cathode supply must be on before vdd ramps. The data must be DC-balanced and the source
must idle at the mean of its four levels before data starts, because the 2.2 nF coupling and the
CMFB loop (a time constant of 15 us, fitted by the model testbench of the CI run of commit
2246f22) hold the mean. A source that idles at level 0 for the
whole lead-in shifts the levels: the tt eye then read RLM 0.712 at the start of the data and 0.941
after 450 ns (design failure notes, D3).

## Results

The table gives every row of the specification on the drawn core at the five corners, with ss_cold
at 1.08 V, from the CI run of commit 261826a, which ended in SIGNOFF PASS. PDBUF and the PGA are
simulated from their extracted layouts (capacitance only), and the reference, termination, SIGBUF
and CMFB from their schematics with junction areas and estimated wire loads. Mismatch rows run 8
or 16 fixed-seed samples at tt.

| Row | Limit | Worst | Where | Run |
|---|---|---|---|---|
| Symbols misread, PRBS7 at 4 GBd | 0 | 0 | every corner and sample | CI |
| Optical RLM, 4 GBd PRBS7, after trim | at least 0.92 | 0.956 | ff_hot | CI |
| Optical RLM, mismatch | at least 0.92 | 0.969 | tt, sample 4 | CI |
| Smallest inner eye over mean level spacing | at least 55% | 91.0% | ff_cold | CI |
| Smallest inner eye, mismatch | at least 55% | 90.5% | tt, sample 6 | CI |
| Bandwidth, input to junction current | at least 2.8 GHz | 2.91 GHz | ss_cold | CI |
| Modulation at pga 15, 6 mA mean | at least 5.0 mApp | 5.52 mApp | ss_hot | CI |
| CMFB phase margin | at least 60 deg | 72.7 deg | ff_cold | CI |
| `out` from VDD/2, 1 us after power-up | at most 30 mV | 8.3 mV | ff_hot | CI |
| Same, mismatch | at most 30 mV | 5.3 mV | tt, sample 5 | CI |
| Self-biased nodes, change after 1 us | at most 10 mV | 8.4 mV | ss_cold | CI |
| Supply power, cathode supply excluded | at most 45 mW | 25.2 mW | tt | CI |
| Model RLM minus transistor RLM | at most 0.02 | 0.0137 | tt | CI |
| RLM at 6 GBd (stretch) | at least 0.95 | 0.955 | tt | CI |
| Input S11 up to 4 GHz (stretch) | at most -10 dB | -6.92 dB | tt | CI |

The corners are tt (1.20 V, 27 C), ss_cold (1.08 V, -10 C), ss_hot (1.08 V, 85 C), ff_cold
(1.32 V, -10 C) and ff_hot (1.32 V, 85 C, bcs passives).

## Trim

Every testbench first picks the termination code nearest 50 ohm at 100 MHz and sets the cathode
voltage for 6.0 mA on a VCSEL of its own with its anode held at VDD/2. The eye testbench then
takes the smallest pga code whose static modulation reaches 5.0 mApp at alpha 4 and beta 4, and
the alpha and beta pair with the best RLM of the four static optical levels. The codes hold the
rows only at the temperature and supply where they were trimmed. The VCSEL's compression moves
with temperature and nothing in the driver follows it, so a pair trimmed at 27 C and 1.2 V and
held can miss the RLM row at 85 C and 1.08 V. The user's system therefore trims the codes again
from its optical levels as the die temperature moves. The figures below are from the eye
testbench of the CI run of commit 261826a.

| Corner | term | Input resistance | Cathode | pga | alpha, beta | Static RLM | PRBS7 RLM | Inner eye |
|---|---|---|---|---|---|---|---|---|
| tt (1.20 V, 27 C) | 3 | 48.3 ohm | -1.412 V | 12 | 3, 4 | 0.998 | 0.994 | 91.8% |
| ss_cold (1.08 V, -10 C) | 5 | 52.0 ohm | -1.507 V | 14 | 2, 4 | 0.977 | 0.976 | 92.3% |
| ss_hot (1.08 V, 85 C) | 5 | 49.3 ohm | -1.417 V | 14 | 4, 4 | 0.966 | 0.958 | 93.1% |
| ff_cold (1.32 V, -10 C) | 1 | 46.4 ohm | -1.387 V | 11 | 3, 3 | 0.979 | 0.970 | 91.0% |
| ff_hot (1.32 V, 85 C) | 0 | 51.6 ohm | -1.297 V | 10 | 4, 3 | 0.990 | 0.956 | 91.0% |

Over the 8 mismatch samples at tt the eye chose alpha 2 to 4 with beta 3 to 5 at pga 11 to 13.
At ff_hot the PRBS7 record reads 0.034 below the static RLM at the chosen pair, because the
VCSEL's light at its lowest level undershoots after each fall, the more the larger the step,
while the junction current reaches its static levels (design failure notes).

![Static optical levels against alpha and beta at tt](levels_alpha_beta.png)

The plot shows the four static optical levels at tt against alpha (beta 4) and against beta
(alpha 4), at term 3 and pga 12 (Datasheet curves, commit 2a376b3). Alpha moves both outer
levels up together, which moves the transition point, and beta opens the outer spacing from
1.79 mW at beta 0 to 3.22 mW at beta 7.

## Eye and small-signal response

![Optical eye at tt](eye_tt.png)

The PRBS7 eye at tt on the extracted core (CI run of commit 261826a), drawn from its optical
record by `python3 -m sawlm.plot`.

![Small-signal response at the corners](ac_corners.png)

The response from the 50 ohm source to the VCSEL junction current at pga 15, relative to 100 MHz
(Datasheet curves, commit 2a376b3): 3.37 GHz at tt, 2.91 GHz at ss_cold, 3.07 GHz at ss_hot,
3.76 GHz at ff_cold and 3.89 GHz at ff_hot (1.32 V, 85 C), with no peaking at any corner.

## Power

Supply current of each block at tt at its idle point, each block on a supply of its own (model
testbench of the CI run of commit 261826a, term 3, alpha 3, beta 4, pga 12):

| Block | Current |
|---|---|
| Reference (sawlm_bias) | 0.27 mA |
| Termination | 1.15 mA |
| SIGBUF | 3.88 mA |
| PDBUF | 2.98 mA |
| PGA, through current | 1.02 mA |
| CMFB amplifier, bias and divider | 0.93 mA |
| VCSEL mean current, through CMFB and the PGA | 6.0 mA |

The power testbench read 25.2 mW from vdd at tt over 127 PRBS7 symbols at pga 15 and beta 7
(CI run of commit 261826a), against 45 mW, and 30.6 mW at ff_cold and 34.6 mW at ff_hot
(`signoff sim signoff/sawlm.toml power --corner ff_cold,ff_hot --samples 0` on the same commit),
1.37 times tt at most, within the plan's 1.5 times.

## Behavioural model

`models/sawlm_model.va` is a continuous-time Verilog-A model of the whole driver with the same
pins, compiled by OpenVAF (`make osdi` writes build/sawlm_model.osdi). It holds these parts:

| Part | Model |
|---|---|
| Termination | current into `in`, a cubic in its voltage, one term for the fixed part and each code bit; a capacitance |
| SIGBUF | a quintic in the input voltage less its low-pass (the driver gates are coupled), its swing raised by a first-order low-pass of itself (the load PMOS's gate is coupled too, so below a few MHz the load lets go and the gain rises), then a zero and two poles (or one) |
| PDBUF coupling | a high-pass with the gates' time constant |
| PDBUF | a quintic in the coupled swing, given at alpha and beta 0, 4 and 7 and interpolated in both codes, then a zero and two poles |
| PGA | current at pga 15, a quintic in the input's swing about its low-pass (the PMOS gates are coupled) times a quadratic in `out`, plus the NMOS gates' share of the low-pass's offset, scaled by the units that each code bit turns on |
| `out` | the capacitance of the PGA, CMFB and wiring |
| CMFB | the mean current against its filtered sense of `out`, with its time constant, and its output conductance |

Its parameters are fitted at one corner from block simulations (`sawlm/blocks.py`). Every stage of
the path has coupled gates, so its transfer is read from quasi-static holds rather than DC sweeps
(a DC sweep leaves a coupled gate at its bias, D12): holds of `in` on the core with `out` held for
the termination and SIGBUF, after a DC sweep that finds the idle point of `in`, AC runs of the
same core for the responses (SIGBUF's coupling read at its driver gates, and the rise of its gain
fitted on the rest of its response below 100 MHz and taken out of its holds), holds of PDBUF alone at the nine grid pairs, holds of the PGA alone
over its input at eleven voltages of its output (each stepped from VDD/2 with the first hold, so
that the floating PMOS gates see the swing of `out` as they do in the chain) and about starts
15 mV either side, an AC run of the PGA for its coupling's time constant, and DC, AC and spot
runs of CMFB alone. A stage
whose zero cancels one of its poles is fitted with one pole; at tt on the present sizes both keep
two. The model is valid at the
corner where it was fitted and within the input range of the fits.

To use it, run `signoff sim signoff/sawlm.toml model --corner CORNER --samples 0` (or any
configuration with the wanted corner), which writes `model_card.inc` into the run folder. Load the
compiled model with `osdi build/sawlm_model.osdi` in `.spiceinit`, include the card and place the
driver:

```
.include model_card.inc
ndrv in out term2 term1 term0 alpha2 alpha1 alpha0 beta2 beta1 beta0 pga3 pga2 pga1 pga0 vdd vss sawlm_fitted
```

The model testbench trims the model on its own static levels, then runs the same PRBS7 pattern,
board and VCSEL on the model and on the transistors at those codes, both records at 5 ps. At tt it
chose term 3, pga 12, alpha 3 and beta 4, the same codes as the eye testbench, and read RLM 0.981
on the model against 0.995 on the transistors, and 0.955 at 6 GBd (CI run of commit 261826a). The
whole testbench took 3 minutes on one core (`signoff sim` at tt on the tree of commit f9e318f),
most of them in the transistors' record. The model's eye
has a flat top, so the extractor's sampling instant can move with small changes of the fit: its
RLM is good to about 0.005 at 4 GBd and about 0.03 at 6 GBd (design failure notes).

## Long records on the model

`make model-records` fits the model at tt and runs the PRBS7 pattern at 4, 6 and 8 GBd at every
alpha and beta pair (Model records, run on commit 17ecad5, with every pair in the CSV beside it).
At the pair that the static trim picks (alpha 3, beta 4, at term 3 and pga 12) the model reads RLM
0.980, 0.955 and 0.967 at 4, 6 and 8 GBd with no symbol error. That pair is also its best at
4 GBd, and alpha 2, beta 4 is its best at 6 and 8 GBd (0.981 and 0.983). No pair gives a symbol
error at any of the three rates. The gap between
the static choice and the best PRBS7 pair is the one the design review lists as R3.

## Supply supervisor

The supply supervisor (sawlm_supervisor, doc/supervisor.md) is built and judged as a block of its
own; it is not wired into the driver yet, so the CMFB's own detector still releases the start-up
hold. Its output rises once vdd is above the rising trip and falls below the falling trip.
Figures from `signoff run signoff/sawlm_modes.toml` in the CI run of commit 261826a (schematic):

| Corner | Rising trip | Falling trip | Hysteresis |
|---|---|---|---|
| tt | 0.998 V | 0.969 V | 29.0 mV |
| ss_cold | 0.997 V | 0.967 V | 30.0 mV |
| ss_hot | 0.998 V | 0.969 V | 29.3 mV |
| ff_cold | 0.998 V | 0.969 V | 29.3 mV |

Over 16 mismatch samples at ss_cold and ff_cold the mean plus or minus three sigma lies within
0.940 to 1.029 V, inside the 0.92 to 1.04 V window.

## Not yet met

These items stand in signoff/pending, which CI prints with every run. Every row of the
specification is met on the drawn core in the CI run of commit 261826a except where the table
below says otherwise.

| Item | Figure |
|---|---|
| PDBUF gate bias rule (review P1) | W follows the reference's NMOS overdrive, 43 to 64 mV at beta 4, not held in volts |
| Static choice against PRBS7 (review R3) | ff_hot 0.956 in PRBS7 against 0.990 static, 0.034 apart against R3's 0.01 |
| Input S11 (stretch) | -6.92 dB at tt against -10 dB, since SIGBUF was widened for the ss_cold bandwidth |
| Crossing ff, 1.32 V, -10 C with wcs passives | PRBS7 RLM 0.885 against 0.92, static 0.994 (Crossings) |
| Bandwidth design target | 2.91 GHz at ss_cold against 3.0 GHz (the row's 2.8 GHz is met) |
| Laser disable (review H1) | the dis pin, its testbench and its model pin are not built |
| Supervisor in the driver (review H3) | built and met alone, not wired in |
| Either supply order (review H4) | `out` is not regulated before the VCSEL conducts, so the cathode supply must come up first |
| Junction current at power-up | 15.1 mA at ff_cold against the 12 mA of the modes budget |
