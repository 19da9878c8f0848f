# Drawn core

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
array join the rows and carry the four code bit inverters, one per row. The dummy has every
NMOS terminal on vss and every PMOS terminal on vdd through two metal2 plates, so netgen drops
its devices as shorted and the schematic needs no dummy. Each row has a ptap rail at its
bottom and an ntap rail in its well at the top, both on metal1 and metal2, fed from metal3
straps on the right. The ports are labelled on metal in the top cell: `in` and `out` on the
metal4 trunks, pga3 to pga0 on their metal3 lines, vdd and vss on the straps.

`layout/plot.py` draws `doc/layout_pga.png` from the GDS (`make layout-plot`).

![PGA layout](layout_pga.png)

## Results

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

## Block testbench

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

## The whole driver with the extracted PGA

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
