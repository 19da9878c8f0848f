# Drawn core

Each drawn block has its own KLayout script in `layout/`, which reads as the drawing of that
block. Both import `layout/kit.py`, which holds the kit's layer numbers and the small helpers
they share: rectangles, via arrays and stacks, port labels, the MOS PCells with their check,
gate bars, stripe straps and tap rails. Placement and routing stay in the block scripts. Each
script finds the module in its own folder, so `klayout -zz -r layout/sawlm_pga.py` works from
any working directory. Moving the shared code there (commit 0f9e2e2) left both GDS files unchanged: a one-off KLayout XOR
of every layer against the build before the move gave no shape, and LVS still matches.

## Changes for the reference bias

Both blocks were redrawn when the stages moved to currents from sawlm_bias. In the PGA each
unit's PMOS gate is now coupled from `in` by one MIM and one rppd per code bit (0.47 to 1.82 pF,
bottom plates on the gates), placed in a row above the array and to its right, so the cell grew
to 117.8 x 93.4 um, and vbp and vbn are labelled on metal. In PDBUF each driver's coupling MIM
now sits at the end of its own device row beside the last finger, the gate bias resistors stand
beside the drivers, and the load's MIM, its series resistor and the gate resistor stand above
the load PMOS, in a cell of 200.5 x 105.0 um. The gate nets' extracted capacitance fell from
42.9 to 32.7 fF (gn) and from 47.7 to 39.1 fF (gp) on the first redraw (`signoff extract`). The
figures in the sections below that name the earlier layouts are kept for the record; the rows
of the drawn core are in the README. Both scripts now take their bent rppd from `layout/kit.py`;
the move left both GDS files unchanged (a one-off KLayout XOR of every layer gave no shape).

## PGA

`layout/sawlm_pga.py` draws sawlm_pga from the kit's nmos and pmos PCells (`make layout`,
which writes `build/gds/sawlm_pga.gds`). The 15 units and one dummy sit in a 4 x 4 array of
10.0 x 13.3 um cells, all in the same orientation:

| Row | Column 0 | Column 1 | Column 2 | Column 3 |
|---|---|---|---|---|
| 3 (top) | bit 2 | bit 3 | bit 3 | bit 2 |
| 2 | bit 3 | dummy | bit 1 | bit 3 |
| 1 | bit 3 | bit 1 | bit 0 | bit 3 |
| 0 | bit 2 | bit 3 | bit 3 | bit 2 |

Bits 3, 2 and 1 have their centroid exactly on the array's centre. A single unit cannot, so
bit 0 and the dummy share the centre diagonal that bit 1 leaves free, and bit 0 sits half a
cell off the centre in each direction.

Each cell has its NMOS pair at the bottom and its PMOS pair at the top. The source switches
are on the left and the signal devices on the right, and all four gate bars face the channel
between the two rows. Metal2 straps join the source nodes (sn, sp) and the drains. `in` and
`out` run as metal3 columns through every cell of a column, the dummy included, and metal4
trunks join the four columns across the middle of the array. Every cell therefore carries the
same length of `in` and `out` wiring. A unit in an outer row sees 13.3 um more of
its metal3 column in series than one in an inner row, a few ohms against the several
kilohms of a unit's output resistance.

Every row carries eight metal4 code tracks (pgaN and pgaN_n). Metal3 lines on the left of the
array join the rows and carry the four code bit inverters, one per row. The dummy has its
PMOS terminals on vdd through a metal2 plate, so netgen drops them as shorted, and its two NMOS
have their drains on `out` with gate and source on vss, where they help the clamp in CMFB hold
`out` above -0.3 V at power-up (they are xclampn and xclamps in the schematic). Each row has a ptap rail at its
bottom and an ntap rail in its well at the top, both on metal1 and metal2, fed from metal3
straps on the right. The ports are labelled on metal in the top cell: `in` and `out` on the
metal4 trunks, pga3 to pga0 on their metal3 lines, vdd and vss on the straps.

`layout/plot.py` draws `doc/layout_pga.png` from the GDS (`make layout-plot`).

![PGA layout](layout_pga.png)

### Results

From `make layout && signoff run signoff/sawlm_layout.toml -j 2 -v`:

| Check | Result |
|---|---|
| DRC (kit deck, density and antenna rules not run) | no violation |
| LVS | 68 devices and 8 ports match |
| Area | 2896.7 um2 (54.5 x 53.2 um) |
| Wiring capacitance, all nets | 567.9 fF |
| Planted fault (a PMOS source stripe left off its strap) | caught by LVS |

The wiring on the two signal nets, summed from `build/extracted/sawlm_pga.spice`:

| Net | Total | To the other signal net | To unit source nodes | To vdd and vss | To code nets |
|---|---|---|---|---|---|
| in | 65.7 fF | 15.8 fF | 10.5 fF | 25.8 fF | 13.6 fF |
| out | 98.0 fF | 15.8 fF | 50.5 fF | 18.5 fF | 13.2 fF |

Most of `out`'s share to the source nodes lies inside the devices, between drain and source
stripes. This wiring is only inside the PGA. The routes from PDBUF to `in` and from `out` to
the pad are not drawn, so the top level's wire loads on n2 and out still stand for them.

### Block testbench

`benches/pga_block.sp` judges the PGA alone on its extracted netlist, at pga 15, with the
modulation row's bar (at least 5 mApp). Its assumptions:

| Item | Testbench | Reason |
|---|---|---|
| Input swing | 270 mVpp, four equal steps | the least swing that PDBUF gives the PGA at mid codes over the four corners |
| Input centre | the PGA's own trip point, found with `out` held at VDD/2 | the CMFB absorbs PDBUF's offset from it in the chain |
| Source | 75 ohm, 60 ps edges | PDBUF's output resistance at ss_hot, mid codes (36 ohm at tt) |
| Mean current | a copy of the CMFB output PMOS (240u/0.13u), its gate set for 6 mA at VDD/2 | keeps that device's output conductance and capacitance on `out` |
| Load | 150 fF pad (cparasitic), 0.5 nH bond wire, VCSEL with its cathode set for 6 mA at VDD/2 | as in the chain |
| Reading | junction current in quasi-static holds 1 3 0 2 2 0 3 1, each level the mean of two | as the imod testbench |

The swing was measured in scratch copies of the chain's imod deck (extracted PGA, schematic
PDBUF) with added measures of n2. They gave 294, 273, 279 and 296 mVpp at tt, ss_cold, ss_hot
and ff_cold. The testbench ignores the CMFB loop itself, which is far too slow to act within
a hold.

| Corner | imod_ma | Levels 0 to 3 (mA) | Trip point |
|---|---|---|---|
| tt | 9.56 | 1.46, 4.28, 7.74, 11.02 | 0.623 V |
| ss_cold | 6.78 | 2.72, 4.88, 7.14, 9.51 | 0.611 V |
| ss_hot | 5.48 | 3.34, 5.11, 6.91, 8.83 | 0.553 V |
| ff_cold | 12.68 | 0.57, 3.36, 8.77, 13.24 | 0.695 V |

### The whole driver with the extracted PGA

With the PGA's layout key in `signoff/sawlm.toml`, every row of that configuration simulates
the extracted PGA and the other blocks from their schematics.

| Figure | Schematic | Extracted PGA | Command |
|---|---|---|---|
| imod_ma at ss_hot | 5.376 | 5.376 | `signoff sim signoff/sawlm.toml imod --corner ss_hot --samples 0 --out build/signoff/pgalayout-imod -j 1` |
| bw_ghz at ss_cold | 2.999 | 2.997 | `signoff sim signoff/sawlm.toml ac --corner ss_cold --samples 0 --out build/signoff/pgalayout-ac -j 1` |

The imod bench at the other corners gave 9.78 (tt), 6.43 (ss_cold) and 12.96 mApp (ff_cold)
with the extracted PGA.

The bandwidth hardly moves although the extraction adds 66 fF of wiring to `in`, because the
extracted devices carry pre_layout=0. The kit's model then leaves out its own gate fringe
capacitance and part of the overlap, which the extraction finds as wiring instead. A scratch
AC run at tt (1 GHz, `in` at the trip point, `out` held) gave 446 fF at the input of the
extracted PGA against 493 fF for the schematic.

## PDBUF

### Drawing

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

### Resistors

IHP's rppd PCell takes `l` as the length of one stripe, while the extraction reports the whole
path through the bends, 2 w + ps more for each bend. The script therefore draws the stripes
that much shorter, so that the extracted length equals the schematic's. In the first drawing
xnres (110 um) was four stripes of 26 um with three bends and xpres (54 um) two stripes of 26 um
with one bend, both with 1 um between stripes; the kit's model then computed 108.6 um and 53.5 um
from the extracted PCell parameters, 1.2% and 0.8% below the schematic. xnres is now 81.5 um, still
four stripes with three bends. The gate time constant moves by about 1%, well inside the resistors' own corner
spread.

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

### Results

The drawing was redone when beta was recentred (design failure notes): new beta legs, the
driver and its replicas at matched finger widths, a 38 um NMOS coupling capacitor and an 81.5 um
NMOS gate resistor in three stripes. It measures 162.0 x 86.4 um and passes DRC and LVS in the CI
run (README). The figures below are of the first drawing.

From `make layout && signoff run signoff/sawlm_layout.toml -j 2 -v` on the first drawing:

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

### Block testbench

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

### The whole driver with the extracted PDBUF

The figures in this section were taken before SIGBUF was widened and the n1 wire load dropped
to 8 fF. After those changes the CI run of commit d7016d0 reads 3.01 GHz at ss_cold on the
extracted PDBUF and PGA (README, and the design failure notes on the bandwidth with the drawn
core).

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
with the coordinate search, since removed (`SAWLM_SEARCH=coordinate signoff sim signoff/sawlm.toml eye
--corner tt --samples 0 --out build/signoff/pdlayout-eye-tt -j 1`, and the same at ss_cold).

Both coordinate-search eye runs were still in their second round of the pair search 19 minutes
after they started, so no eye figure with the extracted PDBUF is recorded here yet.
