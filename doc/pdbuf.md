# Pre-distorting buffer

## Design

PDBUF is a gm/gm stage between SIGBUF's output (n1, the block's `in`) and the PGA's input (n2,
the block's `out`). Every current in it comes from the reference block through vbn and vbp, so
the stage keeps its speed at ss_cold (1.08 V), where self-biased devices sit near threshold.

The driver NMOS and PMOS gates are each coupled from `in` through cap_cmim and biased through
rppd from a diode-connected replica of the same device type. The replicas are 1/7.5 of the
driver, drawn with the driver's finger width, so the driver runs at the replica's current
density. Their currents come from mirror legs on the reference:

| Replica | Fed by | Code 0 | Step |
|---|---|---|---|
| NMOS (biasn, sets gn) | PMOS legs in 2.5 um fingers with their gates on vbp, drain switches | 2 fingers (5 um) | 1 finger |
| PMOS (biasp, sets gp) | NMOS legs with their gates on vbn, source switches | 3 um | 1.5 um |

Code 4 carries three times the code-0 current, and beta runs from 33% to 150% of it. The legs
carry half the current of the first drawing. With the full current the eye trim chose beta 0 or
1 at every corner, because the chain then needs less overlap than the mid code gave. Code 4 now
carries what code 1 carried before, and the steps are half as large. The NMOS legs have their
switches in the source because a drain switch would sit near its own threshold at ss_cold. The
base leg has an always-on copy of that switch, so every leg sees the same drop. Bit 0 of the NMOS
legs is a single 1.5 um finger, half as wide as the other fingers, and it carries a few percent
less per um.

The NMOS legs are 20% over the PMOS legs' share (vbp's density is half of vbn's), so the PMOS
driver carries about 12% more than the NMOS driver at tt. The surplus flows into the load NMOS on
purpose. The load NMOS is drawn in 6.5 um fingers, which carry 25% more current per um than the
reference's 2.5 um fingers at the same Vgs, and the surplus is what holds n2 at v(vbn) at tt.

The load is a diode-connected NMOS (97.5 um) and a PMOS current source (195 um) whose gate is
biased from vbp through rppd and coupled from `out` through cap_cmim. n2 therefore sits at the
NMOS Vgs of vbn's density, and the PGA's NMOS, with their gates on n2, mirror that density. The
load is twice as wide in PMOS as in NMOS because vbp sets half of vbn's density. It is 1.25 times
the first drawing while the drivers are not. Together with the halved legs this brings the
stage gain at mid codes down to 0.71 at ss_cold (the budget asks 1.25), and the PGA takes a higher
code for the same modulation.

Two resistors give the load its zeros: xrg (150 ohm) feeds the NMOS gate and xlser (66 ohm) sits
in series with the PMOS coupling. They are kept small on purpose. Both raise the bandwidth at
ss_cold, but they also make the outer levels overshoot in a PRBS7 record (xrg the lowest optical
level, xlser the highest), so the PRBS7 RLM falls below the static RLM that the trim works from.

All three gates have an R C of about 100 ns at tt and 110 to 120 ns with wcs passives. Because
the load coupling has the same time constant as the driver's, the stage keeps a single
high-pass corner, at 1.0 MHz at tt. Below it the load is the NMOS alone, so a slow drift at
`in` reaches n2 with about twice the gain of a load that is self-biased at DC.

| Code | What it switches | Effect |
|---|---|---|
| beta[2:0] | legs into both replicas, 33% to 150% of the code-4 current | the overlap W of both drivers grows with the code |
| alpha[2:0] | binary driver segments (NMOS on a high bit, PMOS on a low bit) together with the same share of each replica | strength moves between NMOS and PMOS at constant current |

The fixed driver devices still sit two alpha steps toward the NMOS.

| Device | Size | Note |
|---|---|---|
| xdn, xdp | 129.45 um in 30 fingers, 212.1 um in 38 | as in the first drawing |
| xdna0 to xdna2, xdpa0 to xdpa2 | 9.6, 19.2, 38.4 um and 19.2, 38.4, 76.8 um | source switches three times their segment |
| xnrep, xprep | 17.26 um in 4 fingers, 28.28 um in 5 | 1/7.5 of the driver |
| xnbase, xnb0 to xnb2 | 5, 2.5, 5, 10 um | PMOS legs, drain switches of the same size |
| xpbase, xpb0 to xpb2 | 3, 1.5, 3, 6 um | NMOS legs, source switches 2.5 times their leg |
| xncap, xnres | 3.25 pF (46.5 um square), 27 kohm | |
| xpcap, xpres | 4.5 pF (54.9 um square), 18.7 kohm | |
| xln, xrg | 97.5 um in 15 fingers, 150 ohm (1.34 x 0.5 um) | |
| xlp, xlcap, xlres, xlser | 195 um in 30 fingers, 2.16 pF (38 um square), 37 kohm, 66 ohm (5 x 1 um) | |

### Choice of the load

The path's bandwidth at ss_cold (ac bench, limit 2.8 GHz, target 3.0 GHz) and the agreement of
the static and PRBS7 RLM at tt (within 0.01) pull the load resistors in opposite directions.
Wider drivers load SIGBUF, whose pole at ss_cold fell from 7.9 to 6.1 GHz when the whole block
was made 1.25 times wider, so the bandwidth was bought in the load instead. These are the tries,
all at beta legs of the first drawing except the last, on the schematic:

| Drivers | Load | xrg, xlser (ohm) | Path bandwidth, ss_cold | Eye at tt, static / PRBS7 RLM |
|---|---|---|---|---|
| 1.0 | 1.0 | 186, 50 (integration) | not run here | 0.962 / 0.957 |
| 1.25 | 1.25 | 283, 40 | 2.85 GHz | |
| 1.25 | 1.25 | 221, 170 | 3.16 GHz | 0.962 / 0.920 |
| 1.1 | 1.25 | 150, 118 | 3.09 GHz | 0.983 / 0.932 |
| 1.0 | 1.25 | 150, 66 | 3.07 GHz | 0.980 / 0.962 |
| 1.0 | 1.5 | 100, 40 | 3.22 GHz | 0.983 / 0.954 |
| 1.0 | 1.33 | 100, 40 | 3.01 GHz | 0.974 / 0.949 |
| 1.0 | 1.25 | 150, 66, beta legs halved | 3.28 GHz | 0.979 / 0.970 |

At ss_cold the eye gave static / PRBS7 RLM 0.999 / 0.985 at alpha 1, beta 1 and PGA code 10
before the legs were halved, and 0.968 / 0.981 at alpha 1, beta 4 and code 14 after. The
modulation at ss_hot fell from 7.78 to 5.97 mApp. We keep the halved legs, because beta's best
code is then 4 at both corners and the tt pair agrees within 0.01.

Even without any load resistor the highest level sits about 1% of the outer spacing higher in
the PRBS7 record than in the static holds, and it rises further with the PGA code. A lower PDBUF gain therefore
costs agreement too, because the PGA makes up for it.

## Bias

`benches/pdbuf_bias.sp` sets alpha 4, reads the block's operating point at beta 0, 4 and 7, and
holds one finger of each driver and load device at that bias to read the model's threshold. W
is a driver's overdrive at its quiescent point, and the load overdrive is the same quantity for
the load NMOS and PMOS. It also prints n2 against vbn and the divider from `in` to each driver
gate and from `out` to the load PMOS gate at 100 MHz. It has no row. The run is
`signoff sim benches/crossings.toml pdbuf_bias --corner tt,ss_cold,ss_hot,ff_cold --samples 0 --schematic -j 2`.

W, NMOS / PMOS, in mV:

| Corner | beta 0 | beta 4 | beta 7 | Load overdrive | n2 - vbn, beta 4 | PDBUF current, beta 0 / 4 / 7 |
|---|---|---|---|---|---|---|
| tt | 1 / 32 | 56 / 94 | 82 / 121 | 139 / 151 | -3 mV | 2.7 / 3.7 / 4.3 mA |
| ss_cold | 3 / 9 | 47 / 57 | 69 / 78 | 106 / 121 | -18 mV | 1.7 / 2.3 / 2.6 mA |
| ss_hot | -4 / 20 | 53 / 85 | 80 / 114 | 127 / 168 | -15 mV | 2.5 / 3.4 / 4.0 mA |
| ff_cold | 13 / 44 | 67 / 105 | 92 / 133 | 160 / 142 | +10 mV | 3.4 / 4.2 / 5.1 mA |

W at code 4 is now about half the 105 mV that D10 planned for the mid code, and code 0 runs
the NMOS driver at its threshold. That is what the eye trim asks for on the integrated chain.
The PMOS driver runs at a higher density than the NMOS one, and W_p sits 10 to 40 mV above W_n.

The dividers at alpha 0 are 0.91 to 0.93 for the NMOS gate, 0.89 to 0.91 for the PMOS gate and
0.92 to 0.94 for the load PMOS gate over the corners.

## Layout

`layout/sawlm_pdbuf.py` keeps the four device rows of the first drawing, with the drivers and
the load devices at the right-hand end of rows 3 and 4:

| Row (from the bottom) | Type | Devices, left to right |
|---|---|---|
| 1 | NMOS | beta inverters, the vbn legs with their source switches |
| 2 | PMOS | beta inverters, the vbp legs with their drain switches |
| 3 | NMOS | alpha switches and legs of the NMOS replica, replica xnrep, driver alpha switches, load xln, alpha segments, driver xdn |
| 4 | PMOS | alpha switches and legs of the PMOS replica, replica xprep, driver alpha switches, alpha segments, load xlp, driver xdp |
| above row 4 | rppd, cmim | gate bias resistors xlres, xnres and xpres, xrg, xlser and the load MIM xlcap |
| right of rows 3 and 4 | cmim | xncap hanging from the top of row 3, xpcap rising from the bottom of row 4 |

Each driver MIM now sits at the end of its own row, a few um from the last driver finger, and
its top plate drops straight onto the gate track there. The gate bias resistors stand above row
4 beside the drivers, and each contact drops on Metal5 to its track, so gn, gp and lgate no
longer run to the trunks on the left. `out` joins rows 3 and 4 on a short Metal5 trunk over the
last PMOS driver fingers, where it is labelled, and the gate and output tracks have a spare slot
on each side. vbn and vbp are labelled on their trunks, `in` on the Metal5 strip between the
two driver MIMs.

The load devices are 1.25 times as long as before, so the gate bias resistors stand 6 um
further left, clear of xrg. xrg and xlser are drawn at their schematic sizes.

The extracted wiring capacitance of the nets that matter (`signoff extract signoff/sawlm_layout.toml sawlm_pdbuf`) is as follows.

| Net | Wiring capacitance |
|---|---|
| gn | 32.6 fF |
| gp | 39.6 fF |
| gate (load NMOS) | 10.1 fF |
| lgate (load PMOS) | 14.6 fF |
| lcap (load MIM's bottom plate) | 19.5 fF |
| out | 150.6 fF |
| in | 57.8 fF |

The cell is 200.5 x 105.0 um. DRC passes and LVS matches
(`signoff run signoff/sawlm_layout.toml --only drc,lvs`).

## Results

| Figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| pdbuf_block bw_ghz, extracted (row: at least 5.6) | 7.04 | 5.20 | 6.18 | 8.29 |
| pdbuf_block bw_ghz, schematic | 8.96 | 6.59 | 7.96 | 10.43 |
| gain_vv, extracted | 0.73 | 0.71 | 0.71 | 0.74 |
| path bandwidth (ac bench), schematic | | 3.28 GHz | | |
| eye: pair, PGA code, static / PRBS7 RLM, schematic | alpha 3, beta 4, 11, 0.979 / 0.970 | alpha 1, beta 4, 14, 0.968 / 0.981 | | |
| imod_ma, schematic | | | 5.97 | |
| power_mw, schematic | 26.6 | | | |

The block row is missed on the extracted netlist at ss_cold by 0.4 GHz. The extraction costs
about 20% there, and we expect most of it to come from the 150 fF on `out`, which runs along
both driver rows. The zeros that would win it back are the ones that spoil the PRBS7
agreement, so the next step is a shorter `out` (drivers and load folded around one trunk)
rather than larger resistors. Note also that
the PGA needs code 14 of 15 at ss_cold for 5.27 mApp at mid codes, because of the lower PDBUF
gain.

The commands are `signoff sim signoff/sawlm_layout.toml pdbuf_block --corner tt,ss_cold,ss_hot,ff_cold --samples 0`
(with `--schematic` for the schematic row) and `signoff sim signoff/sawlm.toml BENCH --corner CORNER --samples 0 --schematic`
for ac, eye, imod and power. The chain figures are those of the scratch integration (the
termination with coupled gates, SIGBUF twice as wide and the early PGA) and will move with
those blocks.
