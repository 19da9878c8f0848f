# PDBUF layout notes

## Drawing

`layout/sawlm_pdbuf.py` draws sawlm_pdbuf from the kit's nmos, pmos, rppd and cmim PCells
(`make layout`, which writes `build/gds/sawlm_pdbuf.gds`). Every device size sits in the tables
at the top of the script, in the schematic's names. The devices stand in four rows, all in the
same orientation, and the resistors and the two coupling capacitors are placed beside them:

| Row (from the bottom) | Type | Devices, left to right |
|---|---|---|
| 0 | NMOS | beta inverters, trip-point replica and copy, ref mirror (xmref) with its legs xpb0 to xpb2 and xpbase, then their beta switches |
| 1 | PMOS | beta inverters, trip-point replica and copy, pm mirror (xmpd) with its legs xnb0 to xnb2 and xnbase, then their beta switches |
| 2 | NMOS | load xln, alpha switches and legs of the NMOS replica, replica xnrep, driver xdn, its alpha segments and switches |
| 3 | PMOS | load xlp, alpha switches and legs of the PMOS replica, replica xprep, driver xdp, its alpha segments and switches |
| above the rows | rppd | xmixn, xmixp, xpres, xnres lying along x, then xrg |
| right of the rows | cmim | xncap beside row 2's end, xpcap above it |

Each driver sits next to its replica in the same row and orientation. The legs of every code
bit are 1, 2 and 4 fingers of the same unit device as bit 0, placed directly beside the mirror
reference that sets their gate. The alpha legs of both replicas are drawn that way too, although
the schematic gives some of them as one wide finger. The trip-point replica (2 and 4 fingers)
and the PMOS load (20 fingers of 6.5 um) also have more fingers than the schematic, so that no
row grows taller than 6.5 um of active. LVS merges parallel fingers and compares total widths,
so the schematic keeps its own finger counts.

The coupling capacitors have their top plates (first pin, TopMetal1) on the gates and their
bottom plates (Metal5) on `in`, as the schematic says, so their plate parasitic lands on `in`.
A Metal5 strip between the two capacitors joins both bottom plates and carries the `in` label,
so `in` reaches both capacitors over the same short path. Each top plate leaves on TopMetal1 to a
Metal5 island and drops to its gate track in row 2 (gn) or row 3 (gp).

Every device follows one strapping scheme. Its source stripes join on a Metal2 strap below the
active area (or run down into the row's tap rail when the source is vdd or vss), its drain
stripes join on a second Metal2 strap, and a poly bar above the fingers carries the gate. Each
terminal rises on its own Metal3 stub to a Metal4 track of its net that runs along the row. Nets
that leave their row (the bias nets, the code bits, `out`, gn, gp and the load gate) drop from
their tracks to Metal5 trunks left of the rows. The NMOS rows sit on a ptap rail on vss, the
PMOS rows on an ntap rail in their well on vdd, and two Metal3 straps on the left tie the rails
together. The ports are labelled on metal in the top cell: the code bits and `out` on their
Metal5 trunks, `in` on the Metal5 strip between the capacitors, vdd and vss on the Metal3 straps.

![PDBUF layout](layout_pdbuf.png)

`layout/plot.py` draws the picture from the GDS (`make layout-plot`).

## Resistors

IHP's rppd PCell takes `l` as the length of one stripe, while the extraction reports the whole
path through the bends, 2 w + ps more for each bend. The script therefore draws the stripes
that much shorter, so that the extracted length equals the schematic's: xnres (110 um) as four
stripes of 26 um with three bends, xpres (54 um) as two stripes of 26 um with one bend, both
with 1 um between stripes. The extracted netlist keeps the PCell's parameters (l=26u b=3 ps=1u),
from which the kit's model computes 108.6 um for xnres and 53.5 um for xpres, so the simulated
bias resistors are 1.2% and 0.8% lower than in the schematic. The gate time constant moves
by the same amount, well inside the resistors' own corner spread.

The kit's rppd is at least 0.5 um long (DRC rule Rppd.e, minimum SalBlock length, and the
PCell clamps shorter lengths). The schematic's xrg (1/0.45 um) is therefore drawn as 1.07/0.5 um,
and the schematic was changed to the same size, because signoff's LVS compares resistor sizes.
Both sizes simulate the same resistance within 0.3% at every resistor corner:

| Resistor corner | 1/0.45 um | 1.07/0.5 um |
|---|---|---|
| typ | 185.6 ohm | 185.6 ohm |
| wcs | 197.2 ohm | 197.6 ohm |
| bcs | 174.1 ohm | 173.6 ohm |

These values come from a scratch ngspice operating point of the two rppd sizes with the kit's
cornerRES.lib.

## Results

From `make layout && signoff run signoff/sawlm_layout.toml -j 2 -v`:

| Check | Result |
|---|---|
| DRC (kit deck, density and antenna rules not run) | no violation |
| LVS | 63 devices and 10 ports match |
| Area | 13354 um2 (166.1 x 80.4 um) |
| Wiring capacitance, all nets | 740.2 fF |

The wiring on the signal nets, summed from `build/extracted/sawlm_pdbuf.spice`:

| Net | Total | Largest shares |
|---|---|---|
| in | 37.0 fF | 30.1 fF to vss (the capacitors' bottom plates), 3.7 fF to gp, 3.1 fF to gn |
| out | 110.8 fF | 41.0 fF to vdd and 21.9 fF to vss (mostly drain to source stripes inside the drivers and loads), 10.2 fF to the load gate |
| gn | 39.9 fF | 11.9 fF to vss, 6.7 fF to biasn |
| gp | 49.2 fF | 10.3 fF to vdd, 8.7 fF to vss, 8.1 fF to biasp |
| gate | 31.4 fF | 10.2 fF to out |

The gate wiring is about 3% of the coupling capacitors, so the coupling divider hardly moves.

## Block testbench

`benches/pdbuf_block.sp` judges PDBUF alone at alpha 4 and beta 4. A 65 ohm source at VDD/2
stands for SIGBUF's output (50 to 80 ohm over the corners). The load is the PGA at code 15 with
the top level's 12 fF wire on n2, and the PGA drives 50 ohm and a 150 fF pad at `out`, which
stands for the VCSEL's junction in parallel with the PGA and CMFB output resistance and sets the
Miller share of the PGA's input capacitance. The testbench prints the -3 dB frequency of
v(n2)/v(in) against its value at 100 MHz (bw_ghz), the same from the open-circuit source
(path_bw_ghz), the gain at 100 MHz and the peaking.

The row `pdbuf_bandwidth` holds bw_ghz to at least 5.6 GHz at ss_cold. That is the PDBUF pole
that the plan's gain and bandwidth table budgets at ss_cold.

| Corner | bw_ghz extracted | bw_ghz schematic | path_bw_ghz extracted | gain_vv extracted | peak_db extracted |
|---|---|---|---|---|---|
| tt | 8.19 | 8.43 | 4.20 | 0.70 | 0.56 |
| ss_cold | 4.88 | 5.23 | 2.99 | 1.01 | 0.03 |
| ss_hot | 3.90 | 4.26 | 2.60 | 0.97 | 0.00 |
| ff_cold | 14.8 | 14.3 | 5.45 | 0.57 | 1.44 |

Commands: `signoff sim signoff/sawlm_layout.toml pdbuf_block --corner tt,ss_cold,ss_hot,ff_cold
--samples 0 --out build/signoff/pdlayout-block -j 2`, and the same with `--schematic` and
`--out build/signoff/pdlayout-block-sch`. The extraction costs 7% of the stage bandwidth at
ss_cold, mostly through the 111 fF of `out`.

## The whole driver with the extracted PDBUF

With PDBUF's layout key in `signoff/sawlm.toml`, every row of that configuration simulates the
extracted PDBUF and PGA and the other blocks from their schematics.

| Figure | All schematic | Extracted PDBUF and PGA | Command |
|---|---|---|---|
| bw_ghz at ss_cold (limit 2.8) | 2.880 | 2.537 | `signoff sim signoff/sawlm.toml ac --corner ss_cold --samples 0 --out build/signoff/pdlayout-ac -j 1`, and with `--schematic` |

The drawn PDBUF costs 12% of the driver's bandwidth at ss_cold and the row is missed. Part of
that is counted twice. The top level's wire load on n1 (40 fF) includes 32 fF for the coupling
capacitors' bottom plates, and the extracted PDBUF carries its own 30 fF on `in`. A scratch run
with the n1 load set to 10 fF gave 2.609 GHz (`--out build/signoff/pdlayout-ac-n1`), which is
still 9% under the schematic. The rest comes from the wiring on `out`, which the block testbench
shows as 7% of the stage bandwidth, and from the kit's model of the extracted devices, which
carry pre_layout=0.

The extracted PDBUF has 302 transistors, one for each finger, against 63 devices in the
schematic, and the extracted PGA has 360. The eye testbench with its default search of all 64
code pairs simulated 21 pairs in 21 minutes at tt on one core, so it would need about 70 minutes
against its 30-minute limit. Those runs were stopped. The eye at tt and ss_cold was then run
with the coordinate search (`SAWLM_SEARCH=coordinate signoff sim signoff/sawlm.toml eye
--corner tt --samples 0 --out build/signoff/pdlayout-eye-tt -j 1`, and the same at ss_cold).

Both coordinate-search eye runs were still in their second round of the pair search 19 minutes
after they started, so no eye figure with the extracted PDBUF is recorded here yet.

## Design failures

| Run | Failure | Cause | Fix |
|---|---|---|---|
| `make layout` on the first draft | the rppd PCell clamped 10/0.3 um source resistors to 0.5 um and the script stopped | rppd is at least 0.5 um long (Rppd.e) | those resistors were later removed from the circuit; xrg (1/0.45 um) meets the same limit and is drawn and simulated as 1.07/0.5 um, with the same resistance |
| `signoff extract signoff/sawlm_layout.toml sawlm_pdbuf`, first draft | LVS mismatch, xnres L=131 against 125 and xpres L=64 against 62 (earlier sizes) | the extraction counts the path through each bend, the PCell's `l` is one stripe | the script computes the stripe from the schematic's length, less 2 w + ps per bend |
| `signoff run signoff/sawlm_layout.toml -j 2 -v` | pdbuf_bandwidth 4.88 GHz against 5.6 GHz at ss_cold | the circuit reaches 5.23 GHz on its schematic with the PGA's input as its load, and the layout adds 111 fF on `out` | open; the circuit needs a faster output node at ss_cold, the layout can only trim a few per cent |
| `signoff sim signoff/sawlm.toml ac --corner ss_cold --samples 0 --out build/signoff/pdlayout-ac -j 1` | bw_ghz 2.537 against 2.8 with the extracted PDBUF (2.880 on the schematic) | the wiring on `out` and the extracted device models, and 30 fF of plate capacitance that the n1 wire load counts a second time | open; the n1 wire load should drop to about 10 fF while the extracted PDBUF is simulated, which gives 2.609 GHz, and the rest needs a faster PDBUF output node |
| `signoff sim signoff/sawlm.toml eye --corner tt --samples 0 --out build/signoff/pdlayout-eye-tt -j 1` | 21 of 64 pairs in 21 minutes, stopped before its 30-minute limit | the extracted core has one transistor for each finger, about five times the schematic's devices | the coordinate search was used for these runs; the testbench's time with the extracted core is open |
