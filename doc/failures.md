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
at ff_cold and 3.00 GHz at ss_cold. The same eye run then read 0.924 (static 0.931).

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
