# PDBUF with coupled driver gates: design notes and failures

## Design

The driver NMOS and PMOS gates are each coupled from `in` through cap_cmim (1.54 pF and 3.0 pF,
about 8.4 times the gate capacitance they drive, a divider of 0.89) and biased through rppd
(56 kohm and 28 kohm) from a diode-connected replica of the same device type, one fifth of the
driver. The driver therefore runs at the replica's current density, and the code legs set that
current. The load is still the fixed 1/gm inverter with its gate resistor, now 65/130 um with 190 ohm.

| Code | What it switches | Effect at tt |
|---|---|---|
| beta[2:0] | binary mirror legs into both replicas, about 7% of the mid current a step | NMOS gate 5 mV up and PMOS gate 5 mV down a step, so the overlap grows and 3 ES1 + 3 ES2 rises by 0.014 a step |
| alpha[2:0] | binary driver segments (NMOS on a high bit, PMOS on a low bit) together with the same share of each replica | NMOS strength up and PMOS strength down by about 6% a step at constant current, both gates about 5 mV lower a step, and each inner level moves by 0.75% of the outer spacing |

Stepping alpha moves the difference of the gate voltages by at most 0.55 mV (0.11 of a beta
step), and stepping beta moves their mean by less than 0.02 mV, so the codes stay independent.
All figures in this note come from the schematic.

The reference for the mirror legs is a blend of two currents, 25% from a trip-point replica of
the loads (ratio 2, copied by L = 0.13 um devices) and 75% from an rppd resistor. The reason is
attempt 1 below: the overdrive that gives the right expansion follows the natural overdrive of
the self-biased stages, not a fixed voltage.

## Results of the final design

Eye bench, full 64-pair search, `signoff sim signoff/sawlm.toml eye --corner C --samples 0 --out build/signoff/pdbuf-eye2-C -j 1`:

| Corner | alpha, beta | Static RLM | PRBS7 RLM | Inner eye | Errors | pga | Wander |
|---|---|---|---|---|---|---|---|
| tt | 6, 2 | 0.992 | 0.979 | 92.4% | 0 | 10 | 1.10% |
| ss_cold | 2, 2 | 0.954 | 0.980 | 91.7% | 0 | 12 | 1.26% |
| ss_hot | 4, 0 | 0.968 | 0.987 | 93.6% | 0 | 15 | 0.86% |
| ff_cold | 6, 1 | 0.988 | 0.942 | 90.3% | 0 | 7 | 1.33% |

Mismatch, `signoff sim signoff/sawlm.toml eye --corner tt --samples 8 --out build/signoff/pdbuf-eye-mc -j 4`:

| Sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 |
|---|---|---|---|---|---|---|---|---|
| alpha, beta | 5, 2 | 6, 1 | 6, 1 | 6, 0 | 6, 1 | 6, 2 | 7, 0 | 6, 2 |
| PRBS7 RLM | 0.975 | 0.985 | 0.987 | 0.998 | 0.993 | 0.987 | 0.992 | 0.965 |
| Inner eye | 92.5% | 92.7% | 92.6% | 92.7% | 92.9% | 92.5% | 93.7% | 92.0% |

Every sample reads zero symbol errors, with pga 10 or 11.

Static maps (from `static_map.csv` of the corner runs):

| Corner | 3 ES1, alpha 0 to 7 | 3 ES1 + 3 ES2, beta 0 to 7 at alpha 4 | Beta step |
|---|---|---|---|
| tt | 0.728 to 1.045 | 1.971 to 2.066 | 0.014 |
| ss_cold | 0.951 to 1.263 | 2.042 to 2.153 | 0.016 |
| ss_hot | 0.854 to 1.168 | 2.045 to 2.175 | 0.019 |
| ff_cold | 0.741 to 1.048 | 1.978 to 2.051 | 0.010 |

Other benches on the final design:

| Figure | Value | Limit | Command |
|---|---|---|---|
| bw_ghz, ss_cold | 2.879 | at least 2.8 | `signoff sim signoff/sawlm.toml ac --corner ss_cold --samples 0 --out build/signoff/pdbuf-ac -j 1` |
| peaking_db, tt and ff_cold | 0.70 and 2.54 | | same bench, `--corner tt` and `--corner ff_cold` |
| imod_ma, ss_hot | 5.124 | at least 5.0 | `signoff sim signoff/sawlm.toml imod --corner ss_hot --samples 0 --out build/signoff/pdbuf-imod -j 1` |
| bias_error_mv, tt, ss_cold, ss_hot, ff_cold | 5.06, 3.86, 4.36, 5.30 | at most 10 | `signoff sim signoff/sawlm.toml startup --corner C --samples 0 --out build/signoff/pdbuf-startup-C -j 1` |
| out_error_mv, same corners | 16.8, 7.1, 2.1, 16.1 | at most 30 | same |
| power_mw, tt | 22.5 | at most 45 | `signoff sim signoff/sawlm.toml power --corner tt --samples 0 --out build/signoff/pdbuf-power -j 1` |
| pm_deg, tt and ff_cold | 78.7 and 72.9 | at least 60 | `signoff sim signoff/sawlm.toml loop --corner C --samples 0 --out build/signoff/pdbuf-loop-C -j 1` |

Scratch figures of the block itself (a copy of the bench decks with probes, outside the project):

| Corner | PDBUF current | Gain n1 to n2 | Stage pole | Gate R C | Driver overdrive N, P | Load natural overdrive N, P |
|---|---|---|---|---|---|---|
| tt | 3.9 mA (4.2 mA at beta 7) | 0.69 | 9.1 GHz | 95 ns | 84, 109 mV | 172, 187 mV |
| ss_cold | 2.2 mA | 0.99 | 5.5 GHz | 115 ns | 78, 86 mV | 106, 104 mV |
| ss_hot | 1.9 mA | 0.96 | 4.4 GHz | 116 ns | 50, 79 mV | 83, 100 mV |
| ff_cold | 7.9 mA | 0.56 | | 78 ns | 126, 143 mV | 274, 283 mV |

The gate R C of the passives alone is 87 ns (NMOS) and 84 ns (PMOS) at typical and 106 ns and
102 ns with wcs passives at 85 C; the gate capacitance adds the rest.

## Failures and attempts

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
