# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures name the run
that gave them. "Scratch" runs are ngspice decks outside the project, kept only as notes here.

## Bandwidth at ss_cold (D2)

The bandwidth row (at least 2.8 GHz, slow process at -10 C) was measured early, because the plan
showed almost no margin there.

| Attempt | Change | bw_ghz at ss_cold | Run |
|---|---|---|---|
| 1 | plain self-biased gm/gm stages, PDBUF driving the 98 um PGA | 2.0 | scratch chain, VCSEL as 60 ohm |
| 2 | 200 ohm rppd in series with each diode load's gate | 2.64 | `signoff sim ... ac --corner ss_cold` |
| 3 | gate resistor raised to 290 ohm | 3.13 | `signoff sim ... ac --corner ss_cold` |
| 4 | gate resistor lowered to 240 ohm, against ff_cold peaking (below) | 3.00 | `signoff sim ... ac --corner ss_cold` |

Cause: the PDBUF stage drives the whole PGA input, so its pole sat near 3 GHz at ss_cold, and the
four poles together gave 2 GHz. Fix: the gate resistor of each gm/gm load, together with the
load's own gate capacitance, puts a zero near the stage pole (no inductor, and no change at DC).
The cost is peaking at the fast corner. A larger resistor (400 ohm) gave 3.5 GHz but 3.9 dB of
peaking at ff_cold.

## RLM at ff_cold lost to peaking

With 290 ohm gate resistors the ac bench showed 2.4 dB of peaking at ff_cold, and the eye there
read a static RLM of 0.931 but a PRBS7 RLM of only 0.884 at the chosen pair (`signoff sim ... eye
--corner ff_cold`). Cause: the overshoot of the peaked response moves the level means at the
sampling instant by several percent of a spacing. Fix: 240 ohm, which gives 1.75 dB of peaking
at ff_cold and 3.00 GHz at ss_cold (1.94 dB on the drawn core of commit d965f20, Datasheet curves). The same eye run then read 0.924 (static 0.931).

## Static RLM far below 0.92 at the first sizing

The first sizing (balanced PGA units 7u/14u, PDBUF driver 50u/100u) gave a static optical RLM of
0.74 to 0.82 over all 64 code pairs at tt, pga 7 (scratch DC sweep of the input, CMFB replaced
by its operating current). Cause: SIGBUF and the PGA compress the highest VCSEL current by
10 to 17% electrically, in the same direction as the VCSEL's own compression, and the alpha steps
moved the RLM by only 0.011 each. Fix: PMOS-heavy PGA units (7u/20u), which expand the top
levels, a PDBUF driver NMOS of 60u and alpha units a third larger. The same sweep then gave 0.94
at its best pair. The eye bench, with the real CMFB and quasi-static reads, then chose alpha 0 at
every corner (PRBS7 RLM 0.896 at tt), so the optimum lay below the code range. A PDBUF driver NMOS
of 44u centred it: the 64-pair map at tt peaks at alpha 4, beta 0 with a static RLM of 0.932
(`signoff sim ... eye --corner tt` with the full search).

The map also shows that beta only adds compression at every pair (static RLM falls by about
0.005 a step), so the inner levels stay pushed out by about 6% (3 ES1 and 3 ES2 near 1.06) and
beta 0 is nearly always chosen. This is open: beta needs a base with less compression, so that its
mid code sits on the optimum.

## Start-up with the cathode supply on

The first CMFB held its PMOS source on during the vdd ramp and relied on the filter node starting
at VDD/2. The startup bench left `out` 350 to 550 mV above VDD/2 at every corner (out_error_mv
460.6 at tt). Cause: with the cathode supply on and vdd at 0, the VCSEL pulls `out`, and through
the filter the filter node, to -0.23 V. The filter then starts 0.23 V low, and with a 10 us time
constant it cannot recover in 1 us. Attempt 2 tied the filter node to a switched copy of the
reference divider while the start-up signal was high, which was too weak and too short
(388.8 mV at tt). Fix (attempt 3): a 1 kohm reference divider, pass gates from the filter node to
the reference, and their own release signal that discharges from the bias about 300 ns after it
starts, with the source no longer forced on. The startup bench then gave 10.7, 12.8, 18.6 and
21.3 mV at tt, ss_cold, ss_hot and ff_cold (`signoff sim ... startup`).

## PGA layout: pSD spacing between the two PMOS of a unit

The first GDS had 16 pSD.b violations (pSD space 0.31 um), one in each cell
(`signoff run signoff/sawlm_layout.toml --only drc,lvs,pex`). Cause: the PCells of the switch
PMOS and the signal PMOS each draw their own pSD, and their edges sat 0.24 um apart across the
0.6 um gap between the devices. Fix: one pSD rectangle over both PMOS of the cell. The next
run had no violation.

## PGA block testbench: input swing

The first block testbench drove 450 mVpp, the swing that the PGA was sized for at tt. It gave
8.98 mApp at ss_hot (`signoff sim signoff/sawlm_layout.toml pga_block --corner ss_hot
--samples 0`), against 5.38 mApp for the whole driver at the same corner. The measured swing
at the PGA input in the chain is 273 to 296 mVpp, so 450 mVpp overstated the block's margin
by a factor of about 1.6. Fix: 270 mVpp, which gives 5.48 mApp at ss_hot.

## CMFB start-up with a slow supply ramp

The first precharge signal followed vdd through a 1.9 pF capacitor and was discharged by 2 uA
from the bias. With a 10 us ramp the bias discharged it as fast as vdd charged it, so it peaked at
0.38 V, under the 0.8 V trip, and the filter node was never precharged. At ss_hot the filter node
started at -0.2 V and `out` was still at 0.736 V 1 us after vdd reached 1.08 V, an out_error_mv
of 196.0 (`signoff sim signoff/sawlm.toml startup --corner ss_hot`, the new startup testbench on
the old CMFB).

| Attempt | Change | Result | Run |
|---|---|---|---|
| 1 | supply detector (trip 0.76 to 0.99 V) and a 0.9 pF timer | 10 us ramp 0.5 mV at ss_hot, but 76.3 mV at ff_cold, pga 15, alpha 7, 100 ns ramp | `signoff sim ... startup --corner ff_cold` |
| 2 | timer 3.7 pF | 183.8 mV in the same ff_cold case | scratch |
| 3 | timer 1.9 pF | 15.3 mV in the same case, every corner within 30 mV | `signoff sim ... startup` at the four corners |
| 4 | detector divider from 0.33 to 0.36 of vdd | same figures, trip at ss_cold down from 0.99 to 0.90 V | `signoff sim ... startup` at the four corners |

Cause of the miss in attempt 1: while the filter node is held at the reference, the amplifier sits
at balance, and at ff_cold that balance sources about 13 mA, so `out` stays between 1.0 and 1.2 V
during the hold. After the release the loop needs about 8 mV at its input, which the filter must
integrate from `out`. Released at 0.28 us, the filter also integrated the board capacitor's tail at
`in` (220 ns) and overshot, and `out` fell to 0.577 V at 0.8 us. Released at 0.95 us (attempt 2),
the loop had no time left to settle. The 1.9 pF timer releases between 0.48 and 0.71 us over the
corners, which leaves most of the board tail inside the hold and half a microsecond for the loop.

Attempt 4 adds margin at the ss crossing at 1.08 V and -10 C, where the old trip of 0.99 V was
only 90 mV under the supply. If vdd never reached the trip, the filter node would stay tied to the
reference and the loop would stay open.

Other ramps, scratch reruns of the startup deck measured from 1 us after vdd is up:

| Ramp | Corner | Codes | out_error_mv |
|---|---|---|---|
| 300 ns | ss_hot | pga 15, alpha 0 | 14.0 |
| 300 ns | ff_cold | pga 15, alpha 0 | 5.6 |
| 1 us | ss_hot | pga 15, alpha 7 | 8.9 |
| 3 us | ss_hot | pga 15, alpha 7 | 2.5 |

## Start-up case that stopped at ff_cold, pga 0

A start-up transient at ff_cold, pga 0, with every node at 0 V had stopped with 'timestep too
small' in the VCSEL model. It did not recur on this CMFB or on the old one. Each of these reruns
at ff_cold, pga 0, ran to 2 us without a warning from the model (gear and reltol 1e-4 unless
stated):

| Start | CMFB | Codes | out_error_mv | Run |
|---|---|---|---|---|
| operating point at vdd 0, cathode on | new | alpha 0 and 7, beta 7 | 5.8 | `signoff sim ... startup --corner ff_cold` |
| every node at 0 V (`uic`) | new | alpha 0 and 7, beta 7 | 5.8 | scratch |
| every node at 0 V, and from the operating point, trap | new | alpha 0 and 7, beta 7 | 5.8 | scratch |
| every node at 0 V, 1 ns steps | old | alpha 4, beta 4 | 6.1 | scratch, previous startup deck |
| every node at 0 V, steps of 100 ps, 1 ns and 10 ns | old | alpha 0, beta 7 | 6.1, 6.1, 6.0 | scratch |
| cathode ramped with vdd, and 200 ns after it | old | alpha 0, beta 7 | 6.1, 6.1 | scratch |

The VCSEL model was not changed. The case stays in the startup testbench, which starts every
corner from vdd at 0 with the cathode on, pga 0 included.

## PDBUF layout


| Run | Failure | Cause | Fix |
|---|---|---|---|
| `make layout` on the first draft | the rppd PCell clamped 10/0.3 um source resistors to 0.5 um and the script stopped | rppd is at least 0.5 um long (Rppd.e) | those resistors were later removed from the circuit; xrg (1/0.45 um) meets the same limit and is drawn and simulated as 1.07/0.5 um, with the same resistance |
| `signoff extract signoff/sawlm_layout.toml sawlm_pdbuf`, first draft | LVS mismatch, xnres L=131 against 125 and xpres L=64 against 62 (earlier sizes) | the extraction counts the path through each bend, the PCell's `l` is one stripe | the script computes the stripe from the schematic's length, less 2 w + ps per bend |
| `signoff run signoff/sawlm_layout.toml -j 2 -v` | pdbuf_bandwidth 4.88 GHz against 5.6 GHz at ss_cold | the circuit reaches 5.23 GHz on its schematic with the PGA's input as its load, and the layout adds 111 fF on `out` | open; the circuit needs a faster output node at ss_cold, the layout can only trim a few per cent |
| `signoff sim signoff/sawlm.toml ac --corner ss_cold --samples 0 --out build/signoff/pdlayout-ac -j 1` | bw_ghz 2.537 against 2.8 with the extracted PDBUF (2.880 on the schematic) | the wiring on `out` and the extracted device models, and 30 fF of plate capacitance that the n1 wire load counts a second time | open; the n1 wire load should drop to about 10 fF while the extracted PDBUF is simulated, which gives 2.609 GHz, and the rest needs a faster PDBUF output node |
| `signoff sim signoff/sawlm.toml eye --corner tt --samples 0 --out build/signoff/pdlayout-eye-tt -j 1` | 21 of 64 pairs in 21 minutes, stopped before its 30-minute limit | the extracted core has one transistor for each finger, about five times the schematic's devices | the coordinate search was used for these runs; the testbench's time with the extracted core is open |

## PDBUF with coupled driver gates

Runs on the schematic of commit 3899781 and its working copies (the pdbuf-* output folders named).


### 1. Overdrive held in volts (miss)

The first version biased each replica from an rppd reference current, which holds the driver
overdrive within about 20% over the corners (65 to 110 mV). Scratch quasi-static chain runs at
alpha 4, beta 4 and fixed pga codes gave 3 ES1 + 3 ES2 of 2.006 at tt, 2.130 at ss_cold, 2.177 at ss_hot and 1.979
at ff_cold, a spread of 0.2, about 15 beta steps. Cause: the termination, SIGBUF and the PDBUF
load compress in proportion to their own natural overdrive, so the expansion must follow it too.
Fitting the sum at each corner put the best overdrive at 43 to 115 mV, 0.42 to 0.54 of the load's
natural overdrive. A trip-point replica reference cut the spread to 0.07, and a 60:40 blend with
the resistor current to 0.031.

In the same version alpha shifted current between the NMOS and PMOS replicas. That moved each
inner level by only 0.13% of the outer spacing a step, because the DC shift it causes at n2 moves
the PGA's operating point the other way. Switching driver segments together with their replica
share, at constant current, gave 0.5 to 0.75% a step.

### 2. Gain against bandwidth (miss, then traded)

At half the natural overdrive the driver has about 25% less gm per gate capacitance than the
first cut, so its input loads n1 more for the same gain. With the 60:40 blend the gain was 0.80
and bw_ghz 3.01 at ss_cold, but imod at ss_hot was only 4.34 mApp at pga 15. Scaling the driver
and load for a gain of 0.93 to 1.0 at ss_hot gave 2.42 to 2.62 GHz. A larger load with a larger
gate resistor recovered bandwidth at the cost of 2.4 to 2.7 dB of peaking at ff_cold.

### 3. Degenerated load (miss at tt)

15 ohm source resistors in the load cut its gm most at ff_cold, which allowed a 330 ohm gate
resistor: gain 0.99 at ss_hot, 2.94 GHz at ss_cold, 1.7 dB of peaking at ff_cold. The eye bench
(`--out build/signoff/pdbuf-eye-C`) gave a PRBS7 RLM of 0.899 at tt (static 0.980 at alpha 7,
beta 7, both on an edge), 0.949 at ss_cold, 0.965 at ss_hot and 0.976 at ff_cold. Two causes.
The even order at tt was off centre (3 ES2 - 3 ES1 of +0.26 at alpha 4). The degenerated load
also stretched the n2 overshoot at tt, so the optical step stayed 8% high from 100 to 200 ps,
and the extractor's widest eye moved to a delay of 47 ps (about 190 ps in the other runs), where
the levels are not settled. Recentring alpha did not cure the second cause (0.929 at tt in a scratch PRBS run).

### 4. Final design

Without degeneration, with a 190 ohm gate resistor, a 65/130 um load and a 25:75 blend, the
results are in the tables above. Every locked row that we ran is met. Open against the design
targets:

- ff_cold reads 0.942 at the pair chosen from the static map (alpha 6, beta 1). The 2.5 dB of
  peaking there adds even order in the PRBS record, so the static choice is one alpha step off;
  a scratch PRBS run at alpha 5, beta 1 reads 0.982. A 170 ohm gate resistor gave 0.951 at
  alpha 6 but only 2.82 GHz at ss_cold.
- At ss_cold and ss_hot the beta range does not reach a sum of 2.0 (lowest 2.04), and the ss_hot
  choice sits on beta 0. Less overdrive at the slow corners would fix it, but it lowers the gain
  at ss_hot, where imod has only 2.5% of margin.
- The gain at mid codes is 0.56 to 0.99, not 1.25. The pga code makes up for it (7 to 15).

The eye bench takes 12.2 to 12.9 CPU minutes a corner with the full search (the first cut took
13.0 at tt), against a plan of 8. The coupled gates do not make it costlier. The mismatch run took
122 CPU minutes for its nine runs.

## Bandwidth with the drawn core (R2)

With PDBUF and the PGA simulated from their extracted netlists, the ac bench read 2.537 GHz at
ss_cold against the 2.8 GHz row (2.880 GHz with both blocks on their schematics,
`signoff sim signoff/sawlm.toml ac --corner ss_cold --samples 0`). Causes: the wiring of the
drawn PDBUF (111 fF on its output), and the 32 fF of coupling-capacitor bottom plate that the n1
wire load of the top level still counted although the extraction now carries it. Each attempt
below drops the n1 wire load back to 8 fF and runs the ac bench at ss_cold and ff_cold on the
extracted core, in scratch copies of the tree.

| Attempt | SIGBUF change | bw_ghz, ss_cold | Peaking at ff_cold |
|---|---|---|---|
| 1 | none (n1 wire load only, from the layout work) | 2.609 | |
| 2 | load gate resistor 240 to 290 ohm | 2.717 | 2.26 dB |
| 3 | load gate resistor to 340 ohm | 2.819 | 2.66 dB |
| 4 | driver and load 30% wider, gate resistor 185 ohm (the same zero) | 3.011 | 1.93 dB |
| 5 | as 4, with the zero of attempt 2 | 3.135 | 2.33 dB |

Fix: attempt 4. A wider SIGBUF lifts its own pole, which was the lowest of the path at ss_cold
(4.0 GHz, D2 below), without more peaking at ff_cold, where peaking has cost RLM before. It costs
about 1.4 mA at tt and moves S11 at tt from -12.2 to -11.0 dB (sparam bench, same scratch runs).

## Eye bench CPU time with the drawn core

The extracted PDBUF and PGA hold one transistor for each finger (302 and 360 against 63 and 68
devices in their schematics), so the eye bench with its 64-pair search managed 21 pairs in 21
minutes at tt and the coordinate search timed out at 30 minutes (layout runs above). Two changes
bring it back. The static holds are printed every 20 ps instead of 5 ps, which gave the same static
RLM to four places at a third of the CPU time (a scratch run of eight pairs at tt, pga 10: 250 s,
146 s and 88 s at 5, 10 and 20 ps). The pair search runs a coarse grid of alpha and beta at 0, 2, 4
and 6, then hill climbs from its two best pairs, which found the 64-pair optimum on every map of
the four corners (about 26 pairs). The coordinate search missed it at ss_cold and ff_cold, on a
diagonal ridge with two near-equal ends.

## CI time with the drawn core

The CI run of d7016d0 took 70 minutes on 8 cores against the 30-minute aim. Its bench folders show
where the time went: each eye run took 25 to 28 minutes and each startup run about 6 minutes, with
eight runs sharing the machine, and the power bench alone took 10 minutes. Timing single runs on
one core (scratch copies of the CI decks, ngspice's `rusage all`) gave three causes.

- Every operating point failed plain Newton and fell back to gmin stepping: about 400 iterations
  and 3.5 s, against 41 iterations and 0.35 s with a `.nodeset` on eight CMFB bias and start-up
  nodes. The shared trim alone ran 18 operating points, 73 s of every bench.
- The PRBS7 record and the power record were printed every 2 ps, which also caps the internal
  step: 20,876 time points and 571 s for the eye's record at tt.
- The pair search ran about 30 static pairs at about 20 s each.

Fixes, all in the testbenches. The nodeset goes in the shared DUT include (and the loop bench's
own DUT), and the cathode search stops once the reference current is within 0.1 uA. KLU replaces
Sparse 1.3 (the same static levels to six places, about 20% faster). The PRBS7 record is printed
every 3 ps. At 5 ps the tt record read RLM 0.9895 against 0.9902 at 2 ps, but the ff_cold record
read 0.9523 against 0.9655: that eye rings (1.9 dB of peaking) and has two humps of nearly equal
height, and the extractor's sampling instant moved from 180 to 105 ps. At 3 ps it read 0.9639 at
the same instant as 2 ps (one-off reruns of the CI decks). The static holds and
the imod bench every 50 ps (static RLM 0.98719 against 0.98710 at 20 ps), the power record every
10 ps, and the startup transients take internal steps up to 5 ns (25 ns for the 10 us ramp), which
moved out_error_mv at tt from 20.00 to 19.75 mV. The pair search fits ES1 and ES2 with a quadratic
in the two codes over a 3 x 3 grid and runs the best predicted pairs (9 to 21 pairs). On the 16
maps of the CI run and the crossings it picked the same pair as the grid search, with 9 to 13
pairs (a replay on the stored maps, where 2 to 5 of the pairs it asked for were not in a map and
were taken from a fit of that map). The PGA search starts at the code that a proportional
modulation would need and walks from there.

With these (the PRBS7 record then at 5 ps), `signoff sim signoff/sawlm.toml eye --corner tt
--samples 0` took 521 s with five other runs on the machine (the same pair, 7 and 1, at pga 10,
PRBS7 RLM 0.9895), startup 107 s,
power 186 s, ac 17 s, loop 19 s and imod 31 s. These ran on the tree just before commit 95c742f,
whose PGA search then made two runs more than the committed one.

The CI run of commit afa3975 (`.ci/run` on a clean clone, empty HOME, 8 cores), with the PRBS7
record at 3 ps, the recentred PDBUF and the CMFB's settle timer, took 1739 s (29 minutes). Its
eye runs took 583 to 854 s and its startup runs 80 to 230 s each, with eight runs sharing the
machine, about 134 and 38 core-minutes in all; the planted CMFB fault added 188 s and the drawn
blocks' configuration under 2 minutes. The CI run of commit 95d44cf (a clean clone in a folder
made by mktemp -d) gave the same figures in 1747 s.

With the model testbench added, the CI run of commit 0fea453 took 1850 s (30.8 minutes, 184 CPU
minutes). signoff starts the runs in the order of the specification's rows, and the model row is
near the end, so the model testbench started at 1274 s, when the last eye runs were ending, and
was the last run to end (1700 s), alone on the machine for its last five minutes. Of its 426 s,
337 s went into the transistors' PRBS7 record at 3 ps. The planted faults then took 182 s. Both
of its 4 GBd records now run at 5 ps. At tt the transistors read RLM 0.97835 against 0.97852 at
3 ps in 241 s against 337 s, and the model 0.9840 against 0.9805 (one-off records on the model
card of that CI run). The model's figure moves by up to 0.004 from one step to the next (0.9822
at 2 ps and 4 ps), because the extractor's sampling instant moves on its flat-topped eye. The
termination sweeps of the fits take 10 mV steps. The whole testbench then took 5.6 CPU minutes
on one core and read 0.9845 against 0.97835, an error of 0.0062, and 0.960 at 6 GBd (run model4,
the tree of the commit that made this change).

That CI run (commit 27d530d) still took 1839 s. The model testbench started at 1269 s and ran 347 s,
alone for its last 200 s, and the faults took 186 s after it. Keeping only the vectors each record
reads (5.5% faster on the transistors' record at tt, 241.5 s against 255.5 s, the same RLM to six
places) and starting the PGA search at the nearest code (one probe fewer at tt, the same choice)
left the next run (081d9bd) at 1833 s, so the tail was the cost. With each configuration allowed
ten runs at a time on the eight cores, the model testbench overlaps the last eye runs, and the
CI run of commit 2246f22 took 1759 s (29.3 minutes, 184 CPU minutes; eye runs 11 to 17 minutes,
the model testbench 5.8 minutes, the faults 176 s), with the same tables.
The CI run of commit 1cefd76 gave the same tables in 1676 s (176 CPU minutes), which shows how
much the time varies from run to run on this machine.

## CMFB start-up at ff, 1.32 V, -10 C with wcs passives

### The failure

The crossing of fast process, high supply, cold and wcs passives (corner ff_wcs_cold of the
crossings file) left `out` 96.1 mV above VDD/2 in the startup testbench, against 30 mV. The worst
case was pga 15 with alpha 7 (`out` at 0.756 V against 0.66 V), and pga 0 gave 46 mV. The four
corners of the specification passed with 8 to 20 mV.

| Corner | out_error_mv | bias_error_mv | Run |
|---|---|---|---|
| ff_wcs_cold | 96.1 | 5.2 | `signoff sim benches/crossings.toml startup --corner ff_wcs_cold --samples 0 --out build/signoff/cmfb2-startup-x -j 1` |
| ss_lowv_cold | 27.9 | 12.1 | same testbench, `--corner ss_lowv_cold --out build/signoff/cmfb2-base-startup-ss_lowv_cold` |
| ff_lowv_hot | 14.0 | 3.4 | same testbench, `--corner ff_lowv_hot --out build/signoff/cmfb2-base-startup-ff_lowv_hot` |
| ss_bcs_cold | 5.3 | 3.6 | same testbench, `--corner ss_bcs_cold --out build/signoff/cmfb2-base-startup-ss_bcs_cold` |
| tt | 19.8 | 5.0 | `signoff sim signoff/sawlm.toml startup --corner tt --samples 0 --out build/signoff/cmfb2-base-startup-tt -j 1` |
| ss_cold | 8.0 | 4.5 | same, `--corner ss_cold` |
| ss_hot | 9.9 | 4.8 | same, `--corner ss_hot` |
| ff_cold | 17.9 | 5.3 | same, `--corner ff_cold` |

These are the extracted runs of the block as it was (the drawn PGA and PDBUF from their
extraction).

### Cause

Scratch reruns of the startup deck, with the nodes of the CMFB probed at pga 15 and alpha 7,
showed three effects that add up at this crossing. The scratch decks are copies of the deck
written by `signoff sim ... startup --corner C --schematic`, with the control section cut to
single cases and extra probes, under `build/scratch`.

1. While the filter node is tied to the reference, the loop is open, and `out` sits wherever the
   source's open-loop current puts it. At ff and 1.32 V that is 11.6 to 11.8 mA, so `out` rests at
   0.94 to 0.97 V during the hold, about 0.3 V high. At ss_cold it is 6.2 mA and `out` rests
   within 20 mV of VDD/2. The open-loop current is the difference of 2 I from xm8 and 23/12 I from
   xm5, so any mirror error is magnified about 24 times. xm8 works in weak inversion with its
   drain 0.27 V above that of xm7 at ff and 1.32 V, and its drain-induced barrier lowering makes
   it carry 2.24 times the d2 branch instead of 2 (2.09 at ss_cold). Replica xmd then takes
   23 uA instead of 10 uA.
2. The hold ends late. The timer current comes from the bias, which falls with wcs rppd, and the
   timer capacitor grows with wcs cmim. The hold ended 0.72 us after the start of the ramp at
   ff_wcs_cold, against 0.48 us at ff_cold (bcs passives).
3. The loop is slower after the release. The loop testbench gives 0.65 MHz at pga 15 at
   ff_wcs_cold (1.03 MHz at ff_cold). The closed-loop time constant, about 250 ns, is close to
   the board tail at `in` (about 225 ns), which the PGA at code 15 turns into a current at `out`.
   The two modes together decay more slowly than either, and the error at `out` fell by only 21%
   every 100 ns between 0.7 and 1.6 us.

The same imbalance leaves a static error of about 8 mV at ff and 1.32 V (`out` at 0.668 V at
2 us), because the loop needs the filter node 7.8 mV above the reference to bring the source
from its open-loop current down to the 3.2 mA it has to deliver at pga 15.

### Attempts

All figures in this table are out_error_mv at pga 15 and alpha 7, from scratch reruns on the
schematic (case 4 of the startup deck), unless a case is named.

| Attempt | Change | ff_wcs_cold | ff_cold | ss_cold | Other |
|---|---|---|---|---|---|
| 0 | block as it was | 94.8 | 17.3 | 4.5 | |
| 1 | hold timer 0.9 pF instead of 1.9 pF | 36.4 | 15.3 | | |
| 2 | xm7 and xm8 at 40u, 5u (moderate inversion) | 29.0 | 8.3 | 31.9 (case 1) | loop: ss_hot 0.32 MHz and 27.7 dB, ff_cold 1.68 MHz |
| 3 | PMOS mirrors xm3 to xm6 at l = 2u | | | | xm8 ratio 2.22 instead of 2.24, so no help |
| 4 | 0.9 pF hold, then a bypass of xrf1 and xrf2 until a 2 uA, 1.9 pF timer trips | 22.7 | 14.9 | 10.0 | tt 13.9, ss_hot 11.0, ss_lowv_cold 7.2 |
| 5 | as 4, with the bypass timer at 1 uA | 12.5 | 10.7 | 3.8 | tt 6.4, ss_hot 3.1 (case 1), ss_lowv_cold 4.7 (case 1), ff_lowv_hot 10.3, ss_bcs_cold 2.4 (case 1) |

Attempt 2 centres the open-loop current better at ff but moves it to 3.7 mA at ss_cold, where
`out` then rests 140 mV low during the hold, and it changes the loop gain by 4 dB at the corners.
It was dropped. Attempt 5 was kept. The worst cases in its row are over all five cases of the
deck, including the 10 us ramp.

### Fix

The hold on the filter node now ends 0.20 to 0.34 us after the start of the ramp (0.9 pF timer).
A second timer, 1 uA into 1.9 pF, then keeps a pair of pass gates on that short xrf1 and xrf2, so
the filter has a third of its resistance and the loop three times its bandwidth until 0.6 to
1.4 us. With the loop closed and fast, `out` comes within 25 mV of VDD/2 about 150 ns after the
release and then tracks the board tail at `in`. When the bypass opens, sense and f2 are within millivolts of
each other, so the step at `out` is about 3 mV. The normal loop is unchanged.

| Corner | Hold ends (us) | Bypass opens (us) | Loop with the bypass on: pm_deg, ugf_mhz |
|---|---|---|---|
| tt | 0.26 | 0.95 | 69.6, 2.53 |
| ss_cold | 0.34 | 1.36 | 72.9, 1.94 |
| ss_hot | 0.29 | 0.95 | 77.2, 1.52 |
| ff_cold | 0.23 | 0.88 | 61.4, 3.95 |
| ff_wcs_cold | 0.32 | 1.33 | 68.1, 2.51 |
| ss_lowv_cold | 0.34 | 1.28 | 75.8, 1.60 |
| ff_lowv_hot | 0.20 | 0.60 | 69.8, 2.86 |
| ss_bcs_cold | 0.25 | 0.89 | 66.9, 3.09 |

The times come from the scratch reruns of attempt 5 at pga 15 and alpha 7, taken where the
precharge and fast signals fall below VDD/2. The loop figures come from scratch copies of the
loop testbench's deck (`signoff sim ... loop --corner C --schematic`) with the reset of the
bypass timer tied to vdd, which holds the bypass on. They are the worst of pga 0 and 15.

### Results

All figures in this section come from extracted runs (the drawn PGA and PDBUF from their
extraction, the other blocks from their schematics).

| Corner | out_error_mv before | out_error_mv after | bias_error_mv after | ivcsel_peak_ma after | pm_deg after (before) |
|---|---|---|---|---|---|
| tt | 19.8 | 6.6 | 5.1 | 12.7 | 78.5 (78.7) |
| ss_cold | 8.0 | 4.0 | 4.4 | 12.4 | 80.6 (80.8) |
| ss_hot | 9.9 | 3.2 | 4.8 | 7.5 | 83.2 (83.4) |
| ff_cold | 17.9 | 11.0 | 5.3 | 15.1 | 72.7 (73.0) |
| ff_wcs_cold | 96.1 | 12.8 | 5.3 | 15.4 | 77.3 |
| ss_lowv_cold | 27.9 | 4.7 | 12.2 | 12.1 | 82.2 |
| ff_lowv_hot | 14.0 | 10.6 | 3.4 | 10.8 | 78.5 |
| ss_bcs_cold | 5.3 | 2.5 | 3.6 | 11.3 | 76.7 |

The startup figures come from
`signoff sim signoff/sawlm.toml startup --corner C --samples 0 --out build/signoff/cmfb2-startup-C -j 1`
at the four corners and from
`signoff sim benches/crossings.toml startup --corner C --samples 0 --out build/signoff/cmfb2-startup-x-C -j 1`
at the crossings (ff_wcs_cold in `build/signoff/cmfb2-startup-x`). The phase margins come from
the loop testbench run the same way (`... loop --corner C --out build/signoff/cmfb2-loop-C` and
`cmfb2-loop-x-C`). The "before" phase margins at the four corners are from the CMFB design
note's loop table.

The 16 mismatch samples at tt
(`signoff sim signoff/sawlm.toml startup --corner tt --samples 16 --out build/signoff/cmfb2-startup-mc -j 2`)
give out_error_mv from 5.2 to 7.9 (sample 2) and bias_error_mv from 4.8 to 5.4.

The output source was not changed. Power at tt reads 23.60 mW
(`signoff sim signoff/sawlm.toml power --corner tt --samples 0 --out build/signoff/cmfb2-power-tt -j 1`)
and imod at ss_hot reads 5.19 mA (`... imod --corner ss_hot --out build/signoff/cmfb2-imod-ss_hot`).

The planted fault that swaps the error amplifier's inputs still applies with `patch -p1`, at an
offset of 14 lines. Applied in the working tree and reverted after the run, it gives 461.0 mV at
tt (`out` latched at 0.33 V or 1.06 V depending on the case) in
`signoff sim signoff/sawlm.toml startup --corner tt --samples 0 --out build/signoff/cmfb2-fault-tt -j 1`.

bias_error_mv at ss_lowv_cold stays at 12.2 (12.1 before), against 10. It is the peak-to-peak
of `in`, n1 and n2 between 1 and 2 us (11.1, 10.8 and 12.1 mV before the change). These nodes
lie ahead of the PGA and barely see the CMFB. The same run trims the termination to its last
code (7) and still reads 84.8 ohm at `in`, so the board tail there is longer than at the other
corners. The cause lies in the termination's trim range, not in this block.

### Still open

The static error of about 8 mV at ff and 1.32 V remains. It comes from the mirror imbalance in
the error amplifier (cause 1) and uses a quarter of the start-up limit before mismatch. A fix
needs the drains of xm7 and xm8 at the same voltage over the supply range, which changes the loop
gain at every corner, so it was not tried here.

## Static choice against PRBS7 at ff_cold on the drawn core (R3)

A one-off command bench (`signoff sim scratch/oneoff.toml r3 --corner ff_cold --samples 0`, on
the tree of commit 9b47950 with the drawn PDBUF and PGA extracted and the PRBS7 record at 5 ps)
ran all 64 static pairs at pga 7, then PRBS7 at the best static pair and its eight neighbours.
The best static pair of the whole map is (6, 3) at 0.9823, and the fitted pair search of the eye
bench, replayed on that map, picks the same pair after 13 pairs.

| alpha \ beta | 2 | 3 | 4 |
|---|---|---|---|
| 5 | 0.938 static, 0.962 PRBS7 | 0.940, 0.963 | 0.941, 0.962 |
| 6 | 0.982, 0.960 | 0.982, 0.952 (chosen) | 0.982, 0.947 |
| 7 | 0.966, 0.994 | 0.956, 0.993 | 0.948, 0.988 |

Every pair reads zero symbol errors and an inner eye of 91.7 to 92.9%. The chosen pair is 0.042
below the best of its neighbours (7, 2), against the 0.005 that the review asks for. The cause is
the ringing of the eye at ff_cold (1.9 dB of peaking in the ac bench): its smallest eye height has
two humps of nearly equal height across the symbol, the level means differ by up to 0.05 of RLM
between them, and the sampling instant that the extractor keeps can change hump from one pair to
the next. With the record at 5 ps the chosen pair itself read 0.952 where a 2 ps record of the
same deck read 0.965 (CI time note above), so the PRBS7 figures of this table carry about 0.01
from the step as well. The static choice is what the specification prescribes, so the pair is
kept and the gap stays listed. Closing it needs less peaking at ff_cold, which the ss_cold
bandwidth does not leave room for today (bandwidth note above).

## Source idling at level 0 before the data (D3)

The eye bench holds the source at the mean of the four levels before the data, as the plan's fix
for the board coupling capacitor asks. The review's test is the tt eye with the source idling at
level 0 instead. Two one-off command benches ran it at tt on the tree of commit 9b47950 (drawn
PDBUF and PGA extracted, alpha 7, beta 1, pga 10 as the CI run chose, PRBS7 record at 5 ps):
`signoff sim scratch/oneoff.toml d3 --corner tt --samples 0` with the usual 24 lead-in symbols, and
`d3long` with 2,000 lead-in symbols (500 ns), read every 254 symbols.

| Start | Symbols before the 127 read | RLM | Inner eye | Wander | Level 0 to 3 (optical) |
|---|---|---|---|---|---|
| level mean | 24 | 0.9895 | 93.1% | 1.08% | 1.631, 2.488, 3.353, 4.207 |
| level 0 | 24 | 0.7118 | 30.9% | 16.2% | 2.605, 3.486, 4.270, 4.935 |
| level 0 | 278 | 0.7975 | 56.6% | 10.3% | 1.798, 2.674, 3.458, 4.185 |
| level 0 | 532 | 0.8572 | 82.9% | 2.9% | 1.436, 2.299, 3.097, 3.852 |
| level 0 | 786 | 0.8969 | 88.1% | 1.3% | 1.379, 2.235, 3.047, 3.821 |
| level 0 | 1,294 | 0.9221 | 87.3% | 1.9% | 1.521, 2.378, 3.204, 3.997 |
| level 0 | 1,802 | 0.9414 | 90.0% | 1.3% | 1.635, 2.493, 3.329, 4.139 |

The first row of each start is from `d3`, the rest from `d3long`, whose own first read (24
symbols) was 0.7132. Every record reads zero symbol errors, but the levels shift. The source idling at level 0 leaves
the 2.2 nF board capacitor and the PDBUF coupling capacitors charged to that level, and when the
data start their mean steps away from it. The board tail (about 220 ns) carries the step to the
PGA and so to the VCSEL's mean current, which the CMFB loop (0.8 MHz) then pulls back, with an
undershoot near 200 ns. After 450 ns the levels are within 2% of those of the mean start, but the
RLM is still 0.05 lower. The test's "no level shift" is therefore missed and listed. In a link the
serializer must send data, or idle at the level mean, for about a microsecond before the levels
hold; the datasheet will say so.

## PDBUF beta range, finger widths and bias deck (P1, P2, P4, P5)

These notes cover the second pass over PDBUF after the review of the drawn block (P1, P2, P4 and
P5). Every figure comes from the extracted PDBUF and PGA unless it is marked as scratch. Scratch
runs are ngspice decks or a copy of the eye bench's steps outside the project, and they are kept
only as notes here. Run folders are under `build/signoff/`, and each attempt names the commit it
ran on.

### The design now

| Item | Before (95c742f) | Now |
|---|---|---|
| beta mirror, NMOS side | 37 um base, legs 3.8, 7.6 and 15.2 um (code 4 at 52.2 um, 7% a step) | 20.2 um base, legs 8, 16 and 32 um (code 4 at 52.2 um, 15% a step, code 0 at 39%) |
| beta mirror, PMOS side | 13.7 um base, legs 1.35, 2.7 and 5.4 um | 7.39 um base, legs 2.93, 5.86 and 11.72 um |
| driver NMOS and its replica | 73.5 um in 14 fingers, 14.7 um in 3 (5.25 and 4.9 um fingers) | 86.3 um in 20 fingers, 17.26 um in 4 (4.3 um fingers) |
| driver PMOS and its replica | 167 um in 32 fingers, 33.4 um in 6 (5.22 and 5.57 um fingers) | 141.4 um in 25 fingers, 28.28 um in 5 (5.66 um fingers) |
| NMOS coupling | 1.54 pF (32 um) and 56 kohm | 2.17 pF (38 um) and 41 kohm, about the same R C |
| load PMOS xlp | ng=10 in the schematic (13 um fingers), 20 drawn | ng=20 (6.5 um fingers) |
| trip replica xtripn, xtripp | one 6 um and one 12 um finger in the schematic, 2 and 4 drawn | ng=2 and ng=4 (3 um fingers) |

Every device now has the same fingers in the schematic as in the layout, none wider than 10 um.
The driver moved two alpha steps toward the NMOS (12.8 um more NMOS, 25.6 um less PMOS, and the
replicas with them). The alpha segments and legs are unchanged. LVS matches uniquely
(`signoff extract signoff/sawlm_layout.toml sawlm_pdbuf` after `make layout`).

Code 4 keeps the old mid current on purpose. The modulation row is read at mid codes and pga 15
at ss_hot, and it falls with the PDBUF current there (attempt 1), so only the range below code 4
was stretched. The slow corners want about 60% of the mid current, tt and ff_cold about 80%.

### Results

Eye bench, `signoff sim signoff/sawlm.toml eye --corner C --samples 0 --out build/signoff/pdbuf2-eye-C -j 1`, on 567c849:

| Corner | alpha, beta | Static RLM | PRBS7 RLM | Inner eye | Errors | pga | Wander |
|---|---|---|---|---|---|---|---|
| tt | 4, 3 | 0.986 | 0.978 | 92.6% | 0 | 10 | 1.07% |
| ss_cold | 2, 1 | 0.984 | 0.938 | 91.6% | 0 | 12 | 1.27% |
| ss_hot | 3, 1 | 0.970 | 0.964 | 94.7% | 0 | 15 | 0.85% |
| ff_cold | 4, 2 | 0.983 | 0.955 | 91.5% | 0 | 7 | 1.29% |

The maps (`static_map.csv` of the same runs) put 3 ES1 + 3 ES2 = 2 at these codes:

| Corner | Sum against beta | Sum = 2 at beta | Balanced alpha (3 ES1 = 3 ES2) |
|---|---|---|---|
| tt | 1.858, 2.005, 2.035, 2.107 at beta 0, 3, 4, 7 (alpha 4) | 2.8 | 4.3 |
| ss_cold | 1.978, 2.037 at beta 1, 2 (alpha 2) | 1.4 | 2 |
| ss_hot | 1.976, 2.041 at beta 1, 2 (alpha 3) | 1.4 | 3 |
| ff_cold | 1.889, 1.971, 1.999, 2.022 at beta 0, 2, 3, 4 (alpha 4) | 3.0 | 4 |

A beta step moves the sum by 0.03 (ff_cold) to 0.065 (ss_hot), so the quantisation costs at
most about 0.015 of static RLM.

Other benches on 567c849:

| Figure | Value | Limit or target | Command |
|---|---|---|---|
| bw_ghz, ss_cold | 3.021 | at least 2.8, target 2.9 | `signoff sim signoff/sawlm.toml ac --corner ss_cold --samples 0 --out build/signoff/pdbuf2-ac-ss_cold -j 1` |
| peaking_db, tt and ff_cold | 0.49 and 1.95 | | same bench, `--corner tt` and `--corner ff_cold` (`pdbuf2-ac-tt`, `pdbuf2-ac-ff_cold`) |
| imod_ma, ss_hot | 5.228 | at least 5.0 | `signoff sim signoff/sawlm.toml imod --corner ss_hot --samples 0 --out build/signoff/pdbuf2-imod -j 1` |
| out_error_mv, tt and ff_cold | 19.8 and 18.1 | at most 30 | `signoff sim signoff/sawlm.toml startup --corner C --samples 0 --out build/signoff/pdbuf2-startup-C -j 1` |
| bias_error_mv, tt and ff_cold | 5.01 and 5.30 | at most 10 | same |
| power_mw, tt | 24.3 | at most 45 | `signoff sim signoff/sawlm.toml power --corner tt --samples 0 --out build/signoff/pdbuf2-power -j 1` |
| pdbuf_bandwidth, ss_cold | 4.90 GHz (path 3.00 GHz, gain 1.02) | 5.6 GHz, open | `signoff sim signoff/sawlm_layout.toml pdbuf_block --corner ss_cold --samples 0 --out build/signoff/pdbuf2-block -j 1` |

Mismatch at tt, `signoff sim signoff/sawlm.toml eye --corner tt --samples 8 --out build/signoff/pdbuf2-eye-mc -j 3`:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| alpha, beta | 4, 3 | 4, 3 | 4, 3 | 4, 4 | 4, 4 | 4, 4 | 4, 3 | 4, 3 |
| PRBS7 RLM | 0.985 | 0.983 | 0.991 | 0.975 | 0.972 | 0.973 | 0.985 | 0.974 |
| Inner eye | 93.5% | 92.9% | 93.4% | 92.5% | 92.0% | 92.1% | 93.5% | 92.7% |

Every sample reads zero symbol errors, with pga 9 to 11.

DRC passes (`signoff run signoff/sawlm_layout.toml --only drc`), and the cell is now
162.0 x 86.4 um.

### Bias deck

`benches/pdbuf_bias.sp` sets alpha 4, reads the operating point of the block at beta 0, 4 and 7,
and then holds one finger of each driver and load device in the deck at the same bias to read the
model's threshold there. We take the overlap W of a driver device as its overdrive at the
quiescent point (Vgs minus that threshold), the gate swing that takes it to its threshold. The
natural overdrive is the same quantity for a load device of the self-biased inverter at its trip
point. The deck also prints the divider from `in` to each gate at 100 MHz at alpha 0 and 7.
It has no row. The run is
`signoff sim benches/crossings.toml pdbuf_bias --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --out build/signoff/pdbuf2-bias -j 3`.

W and natural overdrive in mV, NMOS / PMOS, on 567c849:

| Corner | W at beta 0 | W at beta 4 | W at beta 7 | Natural overdrive | W over natural at beta 4 | PDBUF current at beta 4 |
|---|---|---|---|---|---|---|
| tt | 22 / 58 | 77 / 120 | 104 / 151 | 172 / 188 | 0.45 / 0.64 | 4.0 mA |
| ss_cold | 25 / 45 | 73 / 98 | 96 / 124 | 106 / 104 | 0.68 / 0.94 | 2.3 mA |
| ss_hot | -7 / 31 | 44 / 91 | 69 / 120 | 83 / 101 | 0.53 / 0.90 | 2.0 mA |
| ff_cold | 58 / 86 | 118 / 153 | 149 / 188 | 273 / 284 | 0.43 / 0.54 | 8.1 mA |

The same deck on 95c742f (`--out build/signoff/pdbuf2-base-bias`, files of that commit, with
probes of 4.9 and 5.57 um) gave a share at beta 4 of 0.52 / 0.57 at tt, 0.81 / 0.79 at ss_cold, 0.69 / 0.75 at ss_hot and
0.48 / 0.49 at ff_cold. The built rule therefore is not a fixed share of the natural overdrive.
The 75% resistor part of the reference falls less than the trip-point part at the slow corners,
so the share at mid codes is about 1.6 times higher there. A scratch copy of the deck's run at
beta 1, 2 and 3 (alpha 4) gives W at the chosen beta of each corner:

| Corner | Chosen beta | W, NMOS / PMOS | Share of the natural overdrive |
|---|---|---|---|
| tt | 3 | 66 / 108 mV | 0.39 / 0.57 |
| ss_cold | 1 | 40 / 62 mV | 0.39 / 0.58 |
| ss_hot | 1 | 9 / 50 mV | 0.12 / 0.49 |
| ff_cold | 2 | 93 / 124 mV | 0.34 / 0.44 |

So the trim holds the overlap neither in volts nor as one share. It settles near 0.39 / 0.57 at
tt and ss_cold, lower at ff_cold, and at ss_hot the NMOS driver sits almost at its threshold.

Divider from `in` to the gates (cap over gate capacitance in brackets):

| Corner | NMOS, alpha 0 | NMOS, alpha 7 | PMOS, alpha 0 | PMOS, alpha 7 |
|---|---|---|---|---|
| tt | 0.902 (9.2) | 0.899 (8.9) | 0.908 (9.9) | 0.911 (10.2) |
| ss_cold | 0.903 | 0.899 | 0.910 | 0.912 |
| ss_hot | 0.906 | 0.903 | 0.912 | 0.914 |
| ff_cold | 0.893 (8.3) | 0.889 (8.0) | 0.900 (9.0) | 0.903 (9.3) |

### Attempts

#### 1. Code 4 at 0.77 of the mid current (miss, modulation)

The first try followed the review: the same binary legs in 5 um units on a 20 um base, so code 4
carried 40 um (0.77 of 52.2 um) and a step 12.5% of it, with the finger fixes of the table
(commit ecdd5e2, runs `pdbuf2-r1-eye-C`). The best beta moved inside the range, but two things
missed:

| Corner | alpha, beta | Static RLM | PRBS7 RLM | pga |
|---|---|---|---|---|
| tt | 7, 4 | 0.991 | 0.983 | 11 |
| ss_cold | 5, 1 | 0.976 | 0.920 | 14 |
| ss_hot | 5, 2 | 0.993 | 0.982 | 15, only 4.59 mA |
| ff_cold | 7, 4 | 0.978 | 0.981 | 8 |

The imod bench read 4.588 mA at ss_hot against 5.0 (`--out build/signoff/pdbuf2-r1-imod`),
against 5.19 mA on 95c742f (`--out build/signoff/pdbuf2-base-imod`). Cause: near threshold the
driver's gm follows its current more closely than the load's, so the PDBUF gain at ss_hot falls
with the mid current (about as its 0.45th power). Fix: code 4 stays at the old mid current, and the
steps below it were made larger. alpha stayed on its top code at tt and ff_cold.

#### 2. NMOS alpha legs at the driver's finger width (not kept)

The NMOS alpha replica legs are 1.28 um fingers against 6.4 um in the driver segments. A scratch
deck of single sg13_lv NMOS fingers at Vds 0.6 V read the current density of a 1.28 um finger at
0.60 to 0.73 (tt), 0.50 to 0.65 (ss) and 0.70 to 0.78 (ff) of a 4.9 um finger for Vgs of 0.40 to
0.55 V. The PMOS densities agree within 0.3%. Each NMOS segment therefore also raises the NMOS
current a few percent, more at ss. Drawing the legs and segments in the same 1.6 um fingers
(1, 2, 4 and 5, 10, 20 fingers) lowered the scratch mid-code modulation at ss_hot from 5.15 to
4.99 mA (scratch copy of the eye bench's pga step on the extracted netlist), so it was not kept
while the modulation has 4% of margin.

#### 3. Alpha centre (fixed)

On attempt 1 the balanced alpha (3 ES1 = 3 ES2 at the best beta) was 7.0 at tt, 6.5 at ff_cold,
4.7 at ss_cold and ss_hot. Moving the fixed driver three alpha steps toward the NMOS together with
the finger fix of attempt 2 gave 4.8, 4.0, 2.3 and 3.2 (scratch maps). Two steps without the
finger fix (commit 80df2ab, runs `pdbuf2-r3-eye-C`) chose alpha 5, 3, 4 and 5 at tt, ss_cold,
ss_hot and ff_cold, with imod 5.113 mA at ss_hot (`pdbuf2-r3-imod`).

#### 4. Where the steps start (adjusted twice)

With 8 um steps and code 0 at 20.2 um (80df2ab), the slow corners settled at beta 1 with a sum of
1.99, and the ss_cold PRBS7 RLM read 0.938 at alpha 3, beta 1 (static 0.993). Code 0 at 24.2 um
(ac03013, `pdbuf2-r4-eye-tt` and `pdbuf2-r4-eye-ss_cold`) gave the slow corners a sum of 2.02 at
beta 1 and 1.96 at beta 0, so their best point moved to beta 0.7, against the end of the range,
while ss_cold's PRBS7 RLM stayed at 0.935. Attempt 5 raised the gain, and code 0 went back to
20.2 um (567c849), which puts the slow corners at beta 1.4.

#### 5. Coupling divider (fixed)

After the shift of attempt 3 the NMOS gate capacitance rose by 13%, and the bias deck read the
NMOS divider at ff_cold as 0.854 and 0.849 at alpha 0 and 7 (caps 5.8 and 5.6 times the gate,
`--out build/signoff/pdbuf2-ve-bias` on ac03013), against 8. The NMOS cap went from 32 to 38 um
and its resistor from 110 to 81.5 um, which keeps R C near 100 ns at tt. The divider is now 0.889
to 0.893 at ff_cold, the modulation at ss_hot rose by 5% (5.40 mA with code 0 at 24.2 um), and
bw_ghz at ss_cold read 3.001 on 6f59ea0, 3.021 on 567c849.

#### 6. ss_cold PRBS7 below the design target (open)

At ss_cold the PRBS7 record is more expansive and has more even order than the static holds. At
the chosen alpha 2, beta 1 the static levels give 3 ES1 and 3 ES2 of 0.984 and 0.994, the PRBS7
record 0.957 and 0.938. A scratch PRBS7 run at alpha 2, beta 2 read 0.931 (3 ES1 1.021, 3 ES2
0.931), so one beta step up does not mend it, and the even order needs one alpha step too. At
alpha 1, beta 2 the scratch run read 0.961 (3 ES1 0.961, 3 ES2 0.984, static 0.960), and at
alpha 1, beta 1 it read 0.894. The choice from the static map is the eye bench's (R3). The PRBS7
RLM of 0.938 meets the 0.92 limit but not the 0.95 target. The scratch runs used the eye bench's
own PRBS7 step on the extracted netlist of 567c849 at pga 12.

The eye figures of this section were run with the PRBS7 record at 5 ps. The same design with the
record at 3 ps (`signoff sim signoff/sawlm.toml eye --corner C --samples 0`, on a merge of this
work into the tree of commit 188d798) chose the same pairs and read 0.979 at tt, 0.942 at
ss_cold, 0.971 at ss_hot and 0.968 at ff_cold, all with zero symbol errors.

The 8 mismatch samples at ss_hot that P2's test names were run later (`signoff sim
signoff/sawlm.toml eye --corner ss_hot --samples 8` on the tree of commit 5c520bc). The eye chose
beta 1 in six samples and beta 2 in two, alpha 2 or 3 and pga 14 or 15, with static RLM 0.970 to
0.983, PRBS7 RLM 0.966 to 0.990 and no symbol error, so mismatch does not push ss_hot to the end
of the beta range.

## Behavioural model against the transistors

The model testbench fits the model at tt from block runs, trims the model on its own static
levels, and runs the PRBS7 pattern on the model and on the transistors at the codes it chose. The
notes below follow the development runs on the block records of one run folder (scratch replays
of the fits, then `signoff sim signoff/sawlm.toml model --corner tt --samples 0`).

### 1. CMFB without its output conductance (miss)

The first model carried CMFB as a current source driven only by its filtered sense of `out`. Its
trim chose pga 8 (5.33 mApp) where the transistors need pga 10, and at the transistors' codes
(term 2, alpha 4, beta 4, pga 10) the static swing at `out` read 0.394 V against 0.316 V. SIGBUF
and PDBUF levels agreed within 1 mV and the PGA current agreed within 10 uA, so the error sat at
`out`. The CMFB output device has a drain conductance of 6.5 mS at 2 GHz, which the loop cannot
see. We added it as a second term of the CMFB current.

### 2. Output conductance at the wrong current (miss)

Read with `out` held at VDD/2, the CMFB source carried 9.3 mA in open loop, and its conductance
there (6.5 mS) made the model's swing 8.6% low (0.289 V against 0.316 V). Five spot runs over
+-10 mV of `out` show the conductance following the current (0.4 mS at 0.2 mA, 6.5 mS at 9.3 mA,
12.7 mS at 20.6 mA), and in the circuit the source carries about 5 mA. The model now takes a
conductance linear in the current, fitted to those five runs (4.3 mS at 6 mA at tt). The swing
then read 0.323 V against 0.316 V.

### 3. One pole for each stage (miss of the target, met the row)

With each stage's response taken as one pole at its -3 dB frequency (11.1 GHz for SIGBUF and
11.2 GHz for PDBUF at tt), the model chose the transistors' pair (4, 3) at pga 10 and read PRBS7
RLM 0.994 against 0.9785, an error of 0.016, although its static RLM was 0.004 below theirs. The
AC runs show why. SIGBUF rises by 9% and PDBUF by 27% between 100 MHz and 4 GHz (the zeros of the
loads' gate resistors), with group delays of 20 to 37 ps near 3 GHz against 14 ps for the single
poles, and the transistors' RLM changes by up to 0.01 from one sampling instant to the next
20 ps away. Each stage now has a zero and two poles, fitted to its complex response from 0.1 GHz
(SIGBUF) or 0.2 GHz (PDBUF) to 16 GHz. The error fell to 0.0045 with the same codes.

### 4. Where the fit reads PDBUF (fixed)

With PDBUF read from 0.5 ns holds of the whole core (tree of commit d970f48, run model2), the
model's trim chose alpha 4, beta 4 (static RLM 0.9806 against 0.9822 at beta 3), and the error
was 0.0037 (0.9690 against 0.9727). PDBUF is now read alone from an ideal source stepping through
SIGBUF's fitted output levels, since its input is a pair of MIM plates and its transfer does not
depend on what drives it. The holds then cost 1 minute of CPU against 3, and the run of the tree
of commit 5c520bc (model3) chose alpha 4, beta 3 and read 0.9805 against 0.9785, an error of
0.0019, with RLM 0.959 at 6 GBd. The whole testbench took 8.1 CPU minutes, 6.3 of them in the
transistors' PRBS7 record.

### Still open

The second-order fits leave 10% (SIGBUF) and 17% (PDBUF) of the peak response at their worst
frequency, because the gain rises slowly from 100 MHz to 1 GHz, which no single zero follows.
The model's eye has a flat top, so its figures move with small changes of the fit. With PDBUF
held 0.4 ns instead of 0.5 ns and the AC run at 20 points a decade instead of 40 (a trial to save
CI time, run pre-ci3 on the tree after commit 27d530d), the fitted responses moved by 3 to 5% and
the static RLM by 0.002, but the 4 GBd error went from 0.0062 to 0.0103 and the 6 GBd RLM from
0.960 to 0.991. At 6 GBd the inner eye has two maxima of 93.9% about 35 ps apart, where the RLM
reads 0.966 and 0.990, and the extractor takes whichever is higher by a hair. The trial was not
kept. rlm_6gbd is therefore good to about 0.03, and model_rlm to about 0.005. The
PGA surface is fitted within 66 uA over its whole input and output range. The model is fitted at
one corner only, as the specification asks.

## Headroom corner: stage currents from a reference

When ss_cold moved to 1.08 V, the tree of commit 8257171 read RLM 0.890 (static 0.933) at the
corner of the code range, 1.23 GHz, bias_error_mv 13.5 and 85 ohm at termination code 7 there.
Every linear stage now takes its current from sawlm_bias (doc/headroom.md). The attempts below
are from the first cuts of the blocks, each designed alone, and from scratch integrations of
them (`signoff sim signoff/sawlm.toml BENCH --corner C --samples 0 --schematic` on a merge of the
block branches).

### 1. Termination current sources with fixed gates (miss, RLM)

The first termination put a PMOS current source from vbp beside each diode-connected slice, with
its gate held at vbp. At ss_cold the slices' own PMOS conduct almost nothing, so the 1/gm was the
NMOS diodes alone, at about 100 mV of overdrive against a 300 mVpp input. The static holds at
`in` read steps of 76, 103 and 146 mV, and the eye at ss_cold read static RLM 0.44 and PRBS7 RLM
0.33 at alpha 0. The sources' gates are now coupled from `in` through one MIM, so that above the
coupling corner each source is the PMOS half of an inverter and the 1/gm stays complementary.
The same integration then read PRBS7 RLM 0.933 (static 0.970) at ss_cold.

### 2. Board capacitor at power-up (miss, bias_startup)

A current source charges the discharged 2.2 nF at about 0.5 V/us, and a coupled one acts as a
diode only above its corner, so `in` moved 113 to 141 mV between 1 and 2 us at ss_cold (review
H6). A comparator-driven charger against vbn stalled 40 mV low (27 mV), and a bang-bang one left
the capacitor about 50 mV low with data able to trigger it. The charger now holds `in` at the DC
of a quarter replica of the fixed part for about 0.6 us after power-up and is then off for good,
so data never reaches it.

### 3. PDBUF load peaking against the PRBS7 record (miss, R3 and model_rlm)

PDBUF's first pass reached 7.0 GHz alone at ss_cold with a 470 ohm load gate resistor and a
200 ohm resistor in the load's PMOS coupling, which peak about 2 dB at 4 GHz at tt. The eye at
tt then read static RLM 0.958 against PRBS7 0.937 (outer levels reaching further in the record),
and the model testbench read rlm_error 0.048. With 190 and 60 ohm the two agreed (0.9606 and
0.9607) but the path fell to 2.14 GHz at ss_cold. A small-signal stage deck showed SIGBUF at
4.0 GHz and PDBUF at 4.2 GHz at ss_cold, both short of the 5.6 GHz budget, because PDBUF's
wider driver loads SIGBUF. SIGBUF is now twice as wide (6.3 GHz there).

### 4. Stacked coupling tails (miss, bias_startup)

With every coupling R C near 100 ns (120 ns with wcs passives) and the vbp servo on a 1.35 pF
capacitor, the integration read bias_error_mv 10.9, 25.0, 18.3 and 10.3 at tt, ss_cold, ss_hot
and ff_cold. At ss_cold n2 still moved 25 mV between 1 and 2 us, with the load PMOS gate of
PDBUF moving 16 mV and vbp 2.8 mV, so the tails were of microsecond scale, not 100 ns. Every
coupling resistor of SIGBUF, PDBUF and the PGA is now half as long (R C about 50 ns) and the
servo capacitor a quarter as large. That read 3.7 mV at ss_cold, with the eye at tt and ff_cold
at 0.965 and 0.957 and a baseline wander of 1.3 to 1.5%.

### 5. out below vss at power-up (miss, out_floor)

With the cathode on and vdd at 0, the VCSEL pulled `out` to -0.317 V at ss_cold, on the tree of
commit 8257171 as well. A 100 um NMOS clamp with its gate and source on vss (CMFB) holds it at
-0.295 V; 200 um gave -0.286 V but cost 0.11 GHz at ss_cold, so 100 um was kept.

### 6. Bandwidth on the drawn core against the PRBS7 record (met the row, missed R3 at ff_cold)

PDBUF's second pass kept the drivers and made only the load 1.25 times wider, with the beta legs
halved so that code 4 carries the old code-1 current (beta's best code is now 3 or 4 at every
corner). On the schematics the path reached 3.28 GHz at ss_cold, but on the drawn core only
2.76 GHz (one-off run on the tree of commit bfc48b8), because the extraction costs PDBUF about 20%
of its bandwidth (150 fF of wiring on its output) and the PGA's coupled input 15% more
capacitance. The load gate resistor then went from 150 to about 230 ohm: 2.84 GHz at 0.7 um and
2.91 GHz at 0.9 um of rppd length. The eye at 0.9 um reads static and PRBS7 RLM 0.988 and 0.982
at tt and 0.977 and 0.976 at ss_cold, but 0.983 and 0.944 at ff_cold, where the zero peaks most
(one-off runs on a copy of that tree with the change). The bandwidth row binds, so 0.9 um was
kept and the ff_cold gap is listed (R3).

SIGBUF twice as wide moved its pole at ss_cold from 4.0 to 6.3 GHz on the first integration, and
on the drawn core it sits at 8.5 GHz with `in` at 7.5 GHz (stage deck with the extracted PDBUF
and PGA). Its coupled input doubled with it, and S11 at tt went from -10.3 dB (first cut of
SIGBUF on the landed PDBUF and PGA) to -6.8 dB. By an estimate from those stage poles (not run),
SIGBUF at 1.5 times would give back part of S11 but lower the path's response at 2.8 GHz by
about 2%, so the stretch row is listed.

### 7. The fast crossings with the load gate resistor (miss, listed)

`make crossings` on the tree of commit 6d490f4 (schematics) met every row at ss, 1.20 V, -10 C
(RLM 0.979, 3.56 GHz), at ss with bcs passives and at ff, 1.08 V, 85 C (RLM 0.922), but at ff,
1.32 V, -10 C with wcs passives the PRBS7 RLM read 0.858 against a static 0.984 at the chosen
pair. That is the gap of attempt 6 grown further: the wcs rppd raises PDBUF's load gate resistor
and the fast devices its zero's share, so the outer levels overshoot most there. No attempt was
made in this work; the crossing is listed.

### Static map at ss_cold

The eye testbench of the CI run of commit 22e0ab0 read these pairs at ss_cold (1.08 V, -10 C,
drawn PDBUF and PGA extracted, term 5, pga 14), from its `static_map.csv`. The fitted search ran
the 3 x 3 grid, then four predicted pairs, and chose alpha 2, beta 4, inside the range, which
read PRBS7 RLM 0.976 against its static 0.977.

| alpha, beta | Levels (mW) | ES1 | ES2 | Static RLM |
|---|---|---|---|---|
| 0, 0 | 2.004, 2.947, 3.550, 4.290 | 0.175 | 0.353 | 0.525 |
| 0, 4 | 1.529, 2.696, 3.801, 4.856 | 0.298 | 0.366 | 0.895 |
| 0, 7 | 1.321, 2.573, 3.941, 5.150 | 0.346 | 0.369 | 0.894 |
| 1, 4 | 1.559, 2.699, 3.815, 4.910 | 0.320 | 0.346 | 0.960 |
| 1, 5 | 1.487, 2.657, 3.863, 5.014 | 0.337 | 0.347 | 0.959 |
| 2, 3 | 1.690, 2.757, 3.768, 4.837 | 0.322 | 0.321 | 0.962 |
| 2, 4 | 1.591, 2.702, 3.828, 4.962 | 0.341 | 0.327 | 0.977 |
| 4, 0 | 2.125, 2.957, 3.588, 4.464 | 0.289 | 0.251 | 0.754 |
| 4, 4 | 1.659, 2.710, 3.852, 5.061 | 0.382 | 0.289 | 0.854 |
| 4, 7 | 1.446, 2.586, 3.998, 5.360 | 0.417 | 0.304 | 0.748 |
| 7, 0 | 2.231, 2.969, 3.614, 4.581 | 0.371 | 0.177 | 0.532 |
| 7, 4 | 1.773, 2.727, 3.884, 5.194 | 0.442 | 0.234 | 0.673 |
| 7, 7 | 1.558, 2.603, 4.031, 5.492 | 0.469 | 0.257 | 0.594 |

### 8. Model agreement with the coupled gates (fixed on the second attempt)

The model testbench at tt read rlm_error 0.012 on the tree of commit bfc48b8 and 0.0273 on the
tree of commit 22e0ab0 (model 0.965 against transistors 0.938, at the model's own trim, alpha 3,
beta 3, pga 11; `signoff sim signoff/sawlm.toml model --corner tt --samples 0`). Static holds of
both at those codes (scratch decks in the run folder) showed that the gap was static, not
dynamic: the transistors read static RLM 0.951 there and the model 0.981, with the model's two
upper current steps 2 to 3% too large. The model's stages were fitted where the gates are
coupled, but the model read two of them as if they were not.

- Attempt 1, the PGA fitted about PDBUF's mean idle output instead of the middle of its range,
  with the PMOS share of the input taken as the swing about a low-pass of it (the PGA's coupling,
  read from its AC transconductance: a shelf from 14.8 mS at DC to 37.5 mS above 10 MHz, 2.7 MHz
  between them) and the NMOS gates' share of a DC offset fitted from staircases 15 mV either side;
  SIGBUF reading the swing of `in` about its own low-pass (both driver gates are coupled). A PGA
  run alone from the chain's waveforms had shown that a 7.4 mV offset of its input DC moves its
  gain by 2%. The model then chose the transistors' pair (3, 4), but read 0.954 against 0.981
  (0.027), and 0.933 at 6 GBd: its current steps were now 4% too large.
- Attempt 2: the cause was the PGA's output. Its PMOS gates float on their coupling resistors, so
  the swing of `out` reaches them through their drain capacitance and takes back part of the
  current; in the fit `out` was held at each level from the start, so the gates never saw it. The
  PGA runs at each output voltage now settle with `out` at VDD/2, where the CMFB holds its mean,
  and step it with the first hold. The one-off run read rlm_error 0.0102 (model 0.971 against
  transistors 0.981 at alpha 3, beta 4, pga 11) and rlm_6gbd 0.957, and the static inner shares
  now agree within 0.001 (ES1) and 0.003 (ES2) at eight pairs; the CI run of commit 0710a46 read
  0.0088 and 0.959 at reltol 1e-3.

### 9. The power-up charger's limit cycle (fixed, CI time)

The CI run of commit 22e0ab0 took 6633 s, of which the startup runs took about 20 minutes each
against 2 to 5 before this work. A scratch copy of the startup deck at tt (extracted PDBUF and
PGA, `rusage` after the first case) spent 502 s on the first 2 us case: 6387 accepted and 2893
rejected time points, nearly all in the first 400 ns. The termination's charger, switched by a
comparator and logic, held `in` in a limit cycle of about 170 mV (0.56 to 0.73 V) and 3 ns for
the whole hold, so the simulator followed every edge. The charger's gate is now driven by the
comparator's own output, a linear hold with its dominant pole at that gate (0.5 pF), a smaller
input pair behind 10 kohm and a wider charger (64 um). A first cut with 2 pF there slewed for
200 ns and released `in` 15 mV low at ss_cold (bias_error_mv 21 to 24); the cut with 0.5 pF and
the 0.6 us timer read 8.8 to 10.1 mV; with the timer at 0.8 us the drawn core reads 7.46 mV at
ss_cold and 1.28 mV at tt (schematics: 0.21 at ff_cold, 3.8 at ss_hot), and the whole startup run
takes 2 m 50 s at ss_cold (`signoff sim signoff/sawlm.toml startup --corner C --samples 0`).
The first case now takes 719 time points. The CI run of commit 0710a46 took 1587 s and ended in
SIGNOFF PASS, its 12 eye runs 101 CPU minutes (reltol 1e-3, which read the eye within 2e-5
of 1e-4 at tt and ff_cold in one-off runs). The bang-bang charger had read 2.5 mV at ss_cold; the
linear one leaves `in` a few mV from its own DC when it lets go, which then settles through the
board capacitor.

## RLM at ff, 1.32 V, 85 C

The locked rows hold over 1.08 to 1.32 V and -10 to 85 C, but the corner set had fast process only
at -10 C. With ff, 1.32 V, 85 C and bcs passives added (ff_hot), the eye testbench read PRBS7 RLM
0.906 after the static trim on commit 5150da8 (static 0.991 at alpha 4, beta 3, pga 9, inner eye
88.4%, zero symbol errors; `signoff sim signoff/sawlm.toml eye --corner ff_hot --samples 0`).

### Cause

A scratch command testbench ran the same codes with the optical power and the junction current
recorded at 2 ps. At the extractor's sampling instant the junction current read 3.86, 5.37, 6.98
and 8.70 mA against the static 3.87, 5.37, 6.93 and 8.61 mA, but the light at level 0 read 1.075 mW
against 1.132 mW static, and 1.135, 1.096, 1.057 and 1.022 mW after a 0, 1, 2 and 3. After a fall
from level 3 the light undershoots to a trough about 150 ps after the junction current starts to
fall, which is where the extractor samples. The VCSEL's resonance at 3.8 mA and 85 C is about
7.7 GHz with a damping ratio near 0.3 (its equations), and the path reached 4.38 GHz there against
2.91 GHz at ss_cold. A Python replay of the recorded junction current through the VCSEL's light
equations read RLM 0.903, and 0.932 and 0.940 with one more pole at 12 and 10 GHz on that current.
So the levels were right and the edge was too fast for the VCSEL at its lowest current.

The path is that fast there because the constant-gm core holds the gm of its own long device, not
of the short path devices. A path NMOS at the reference density (4 um x 0.13 um, drain at VDD/2,
scratch operating points) read 0.621 mS at ss_cold and 0.987 mS at ff_hot, with 2.1 times the
current. The core's current rises about 1.4 times from -10 to 85 C (weak inversion, current over
T), 1.22 times from wcs to bcs rppd and about 10% from 1.08 to 1.32 V.

### Attempts

1. The whole reference current cut by a longer core resistor (15, 30 and 45%, scratch copies).
   ff_hot read PRBS7 RLM 0.949, 0.983 and 0.978 at 4.02, 3.72 and 3.53 GHz, but ss_cold fell to
   2.67, 2.44 and 2.25 GHz against the 2.8 GHz row. This gave the target (about 13% less current
   at ff_hot) but cannot be had uniformly.
2. Less supply dependence. An NMOS cascode on the core's wide device (drain held from vbn) cut the
   core current's rise from 1.08 to 1.32 V from 9 to 3%, but also moved the corners against each
   other, so that the ff_hot to ss_cold current ratio went only from 2.14 to 2.10 (scratch
   operating points). Not kept. Longer mirrors and core devices alone left 7%.
3. A current thief, a long diode-connected NMOS on vbn, took 18% at ss_cold and 8% at ff_hot
   (scratch operating points), the wrong way round, because vbn falls at the fast corners. Not
   kept.
4. A share of the vbn current made as vbn over an rppd. With ideal elements for the copy (scratch)
   a 27% share read PRBS7 RLM 0.936 at ff_hot and a 40% share 0.956, with 2.93 GHz at ss_cold. The
   review of this change found that with the kit's rppd the share hardly falls at ff_hot, because
   the bcs sheet resistance cancels the fall of vbn, and that the amplifier servo first planned
   for it oscillates (review G1, G2). Not built.
5. The share built from a weak-inversion Vgs over an rppd, which falls from 0.318 V at ss_cold to
   0.244 V at ff_hot (kept). About 40% of the vbn current at ss_cold comes from it, and path NMOS
   gm reads 0.621 mS at ss_cold (unchanged), 0.713 at tt, 0.638 at ss_hot, 0.807 at ff_cold and
   0.847 at ff_hot. One-off runs on commit 2a376b3: PRBS7 RLM 0.958 at ff_hot (static 0.991),
   0.975 at ss_cold, 0.993 at tt, 0.957 at ss_hot and 0.965 at ff_cold; 2.92 GHz at ss_cold and
   3.92 GHz at ff_hot; 5.52 mApp at ss_hot (5.94 before). make crossings on the same commit read
   0.930 at ff, 1.08 V, 85 C (0.922 before) and 0.885 at ff, 1.32 V, -10 C with wcs passives
   (0.865 before). The CI run of commit 261826a read 0.956 at ff_hot (static 0.990).

### Start-up with the share

With the share's loop capacitor at 15 um and the vbp servo's capacitor at 30 um (the review's
proposal for the servo, G3) the startup testbench read bias_error_mv 12.6 at ss_cold against 7.51
before. A scratch record showed n1 following vbp, which recovered over about 0.4 us from the charge
that the termination charger's release at 0.8 us couples into it. With the servo capacitor back at
15 um it read 9.75, and with the share's capacitor at 10 um (its loop still 74 to 81 deg) 8.37 mV.
The servo keeps its capacitor: opened inside the core, with the blocks' gate networks on vbp, it
reads 145 to 153 deg (bias_loop testbench), and the 53 to 59 deg of G3 are the block alone.

### The model with the share

The CI run of commit f9e318f failed one row: the model testbench read RLM 0.9698 on the model
against 0.9947 on the transistors at tt (error 0.0249 against at most 0.02), at the same codes
(term 3, pga 12, alpha 3, beta 4). The model's static RLM there was 0.998, and its PRBS7 RLM rose to
0.996 at an instant 27 ps after the extractor's, which samples where the eye is widest; the
transistors' RLM is flat about their instant.

Cause. SIGBUF's load PMOS takes its signal through a coupling capacitor too, so below a few MHz it
lets go and the stage's gain rises: 1.33 at 3 MHz against 1.19 at 100 MHz in the fit's AC run. The
fit read one coupling corner from the magnitude, which the rise pushed down to 1.3 MHz (125 ns
against the gates' 57 ns), and the model had no rise. On the bench board the model's group delay
from source to junction current was 216 ps at 100 MHz against the transistors' 168 ps (scratch AC
runs of both on commit f9e318f), and PRBS7's lines start at 31.5 MHz.

Attempts, each a scratch model run of PRBS7 at the same codes against the same transistor record
(0.9947):

1. The high-frequency fits over narrower bands, up to 10, 8 and 6 GHz: 0.9675, 0.9647, 0.9538.
2. PDBUF's response fitted as a Wiener order (response before the static transfer): 0.9696.
3. Two-zero, two-pole responses from the chain run: 0.9431. From the bench board with `out`
   free: 0.9698, and 0.9589 with the two-zero form.
4. The rise added to the model (one first-order low-pass on SIGBUF's swing, weighted by the rise),
   with the old coupling and static fit: 0.9735; with the coupling read at the gates: 0.9789.
5. (kept) The coupling read from the driver gates' own AC responses (57 ns), the rise fitted on the
   rest of the response below 100 MHz (0.83 over 43 ns, 5.3% error), the rise's share taken out of
   the holds before the static transfer is fitted, and the high-frequency response fitted after
   both. The model testbench at tt read 0.9809 against 0.9947, error 0.0137, with the same codes,
   and 0.955 at 6 GBd (`signoff sim signoff/sawlm.toml model --corner tt --samples 0` on commit
   17ecad5).

## Supply supervisor

The supervisor (spice/sawlm_supervisor.spice) compares a divided vdd with a bandgap built into
its own HBT pair. Figures come from `signoff sim signoff/sawlm_modes.toml supervisor --corner
tt,ss_cold,ss_hot,ff_cold --samples 0` unless a note names another run.

### 1. The falling trip read at 0.06 V (bench)

The first deck read `trip_fall_v` as 0.062 V at tt with the rising trip at 0.981 V. Below about
0.1 V no inverter has gain and ok sits near vdd/2, so the first crossing of ok and vdd/2 that the
measure found lay at the bottom of the ramp, not at the trip. The measures now start at 0.3 V on
the way up and at the top of the ramp on the way down, and the level of ok below 0.9 V is a row
of its own (supervisor_ok_low).

### 2. Trip drift with temperature (miss of the centre, met the rows)

The first sizing (xr1 26.7 kohm, xre 59.5 kohm, so a weight of 0.22 on VBE) put the rising trip
at 0.971 V at ss_cold and 0.998 V at ss_hot, a drift of +0.28 mV/K: the PTAT part was too
strong, because the tail current rises with temperature and slows the fall of VBE. A weight of 0.29 overshot (1.035 V at ss_cold, 1.027 V at ss_hot, both trips
about 40 mV high). A weight of 0.275 (xre 72.2 kohm) with the tap resistor at 17.5 kohm reads
0.9966 to 0.9979 V rising and 0.9669 to 0.9688 V falling over the four corners.

### 3. ok half high on a fast ramp (fixed)

With the trips in place, a scratch run of a 100 ns power-up ramp at ss_cold (the subcircuit
from the signoff run's folder, vdd from 0 V to 1.08 V) showed ok at 0.23 V while vdd was at
0.43 V, more than half the supply. The comparator output and the inverter nodes followed the
ramp through the PMOS wells, and below the PMOS threshold nothing pulled them back. Capacitors
of 0.3 pF on the comparator output and 0.1 pF on ok to vss, and 0.1 pF from okb to vdd, hold
the low-supply state, so ok now stays under 13 mV below 0.9 V for ramps of 100 ns to 100 us
at every corner (row supervisor_ok_low). They only slow nodes towards the safe state and take
no part in the trip.

### 4. Trips that followed the sweep rate (bench)

At 500 V/s the falling trip read 0.8 mV lower and the hysteresis 1.4 mV larger at ss_cold than
at 125 V/s (31.0 against 29.6 mV), once the 0.3 pF capacitor had been added. The deck now sweeps at
125 V/s, which reads both trips within 0.5 mV of 62.5 V/s at every corner (scratch copies of the
deck with the rate halved).

### 5. Timestep too small at the hysteresis step (fixed)

The first whole run (`signoff run signoff/sawlm_modes.toml` on commit 2dd4320)
lost 2 of its 60 mismatch samples, both at ff_cold (samples 4 and 16), to 'timestep too small'
at the moment ok switched: when xsh closes or opens, the taps step by about 25 mV at once, and
the solver stalled on the pair (node x1, device xq1a). A capacitor of 0.2 pF on each tap gives
the step a slope of about 10 ns; scratch reruns of both samples with it read 0.9877 and 1.0059 V
rising and 0.9588 and 0.9766 V falling. In the next whole run (commit 7248ca2) all 60 samples
ran, and the trips spread by 9.0 to 9.3 mV at one sigma against 6.8 to 7.0 mV in the earlier
`signoff sim ... --corner ss_cold,ff_cold --samples 30` run without the capacitors. The added
instances change the sequence of the mismatch draws, so the two sets of samples differ, and
30 samples give sigma only to about 13%. The mean plus or minus three sigma still lies within
0.941 to 1.026 V. CI runs 16 samples at each corner, and the power-up ramps step at 5 ns at
the most after the fast ramp, which cut a run from about 30 s to 11 s with the same figures at
ss_cold and ff_cold (`signoff sim signoff/sawlm_modes.toml supervisor --corner ss_cold,ff_cold
--samples 0`).

## Either supply order and soft start (branch modes-cmfb, not merged)

These attempts are on branch modes-cmfb, which is not merged because of note 5; the commits there
hold the circuit and its testbench (supply_order). Scratch runs here are copies of the startup deck (one case, pga and cathode delay as named)
with the CMFB read from the working tree and extra probes, on the schematics.

1. The first sink leg had its ratio the wrong way round. xsk2 took 0.86 I2 against I1 from
   xsk1, so the sink ran at balance: `sink_gate` sat at 0.62 V with the VCSEL on at ff_cold
   (scratch operating point), and the loop testbench read a higher DC gain than before. xsk2
   now takes 1.3 I2, and `sink_gate` reads 0.07 to 0.12 V at every corner in operation.
2. Holding the source off through the hold alone (xsh) left 12.3 mA at ff_cold, pga 15
   (scratch run). When the hold ended, `out` was near 0.3 V and the filter node at ref, and the
   loop drove the source hard until the filter had integrated back. A weak fading pull-up (xss,
   1 um) alone did not hold the gate during the hold, 12.0 mA at ff_cold and 10.6 mA at ss_cold
   (scratch runs). With both, and the sink forced on during the hold (xsk4), the startup
   testbench read 11.1 mA at ff_cold, pga 0 (`signoff sim signoff/sawlm.toml startup --corner
   ff_cold --samples 0`). A 2 um xss reads 10.3 mA there, a 4 um one 12.4 mA (scratch runs, pga
   0), because a slower rise lets the filter integrate more undershoot.
3. Lifting the pair's tail during the hold, with a preset current from nb pulling the gate,
   peaked at 13.9 mA at tt, pga 0 (scratch run). With the pair off, d7 never rises, so the bias
   start-up (xms3) never lets go of its kick, and the preset followed the kicked bias. It was
   dropped.
4. The sink leg at full size (copies of xm3 and 1.3 times xm7) loaded d1 and d7 enough to take
   the loop with the bypass on from 61.4 to 57.3 deg at ff_cold (scratch copy of the loop deck,
   settle timer's reset tied to vdd). At a third of the size it reads 59.9 deg.
5. Open: before the cathode is up, the loop hunts. The supply_order testbench reads
   out_error_early_mv of 505 to 656 mV at the four corners (`signoff sim signoff/sawlm.toml
   supply_order --corner CORNER --samples 0`). At tt `out` swings between 0 and 1.2 V at about
   2 MHz until the cathode arrives (scratch copy of its deck with probes, both sink sizes),
   while a scratch run from the startup deck settled at 0.644 V. Without the VCSEL the load on
   `out` is about 400 ohm, so the source path has about 17 dB more loop gain and no margin, and
   the filter node hunts across the gap between the source's and the sink's thresholds. The rows
   are met because `out` is judged from 1 us after the cathode is up, when the VCSEL's load is
   back. A clamped minimum source current, so that only the sink acts without the VCSEL, was
   not tried.
