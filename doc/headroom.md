# Stage bias at the headroom corner

At ss, 1.08 V, -10 C the self-biased inverters of the first design sit with both devices near
threshold, because Vtn + |Vtp| is about equal to the supply there. A 10/20 um inverter with its
gate on its drain carries 31 uA, against 237 uA at tt, so the termination reaches only 85 ohm at
code 7 and the path's bandwidth falls to 1.23 GHz. The devices themselves are fast enough at that
corner once their current is set by something other than the trip point. We therefore take the
current of every linear stage from a reference and let the stage find its own DC.

## The route

Every node of the signal path (`in`, SIGBUF's output n1 and PDBUF's output n2) is held at DC by a
diode-connected NMOS, and every PMOS of the path is a current source whose gate is biased from a
reference and coupled to the signal through a MIM capacitor. Each node therefore sits at the
NMOS gate-source voltage of its own current density (about 0.61 V at ss_cold, 0.55 V at tt and
0.50 V at ff_cold at 10 uA/um), not at its trip point, and the PMOS gets the rest of the supply
as drain headroom. The NMOS gates of the next stage are DC-coupled to the node, so they mirror its
density. Only the PMOS gates are split.

| Stage | NMOS | PMOS |
|---|---|---|
| Termination (`in`) | diode-connected slices (fixed part and binary code slices), gate on `in` | per slice, a diode-connected PMOS as before and a current source from vbp beside it |
| SIGBUF driver | gate coupled from `in`, biased from vbn | gate coupled from `in`, biased from vbp |
| SIGBUF load (n1) | diode-connected, gate fed through the existing rppd for its zero | gate coupled from n1, biased from vbp |
| PDBUF driver | split gate, replica bias, alpha and beta legs (D10's W range), legs fed from the reference | the same |
| PDBUF load (n2) | diode-connected, gate through its rppd | gate coupled from n2, biased from vbp |
| PGA units | gate on n2, density of PDBUF's load NMOS | gate coupled from n2, biased from vbp |

A stage's gain is the ratio of driver to load conductance. Driver and load keep the same NMOS to
PMOS width ratio, so the gain below the coupling corner (NMOS only) equals the gain above it, and
the couplings add no shelf to the response.

The termination keeps its self-biased slices, because `in` has to charge the discharged 2.2 nF
board capacitor at power-up. A current source alone charges it at about 0.24 V/us (review H6),
while the diode-connected PMOS gives several mA at `in` = 0 and fades as `in` nears its DC. The
current sources add the current that the slices lack at the slow corners. SIGBUF's driver takes
both gates from couplings, so the slow tail of `in` does not reach n1.

The reference is a new block, sawlm_bias: a constant-gm core (an NMOS beta multiplier with an
rppd in the source of its wide device, long channels and no stacked diodes, with a start-up kick),
whose current sets vbn in a diode-connected NMOS of the path's channel length. vbp is servoed so
that a replica PMOS, with its drain on an NMOS diode of the path's density, carries the same
current (review H8): a diode-connected PMOS would sit at its own Vsg, while the path's PMOS sit
at vdd minus the NMOS Vgs, and the current would then spread 1.4 to 1 over the corners on that
alone. Both outputs are decoupled by MIM capacitors. The gm of each stage then follows one rppd.

The PDBUF drivers keep their split gates and the W range of D10. Their mirror legs now take the
reference current in place of the blend of a trip-point replica and a resistor current, because
the trip-point part collapses at the headroom corner.

No well bias is used.

n2 sits at the NMOS Vgs, 70 mV above VDD/2 at ss_cold, so the 450 mVpp at PDBUF's output leaves
the driver PMOS only about 0.24 V at the top of the swing and compresses the top more than the
bottom (review H7). That is even order, which alpha trims. A wider PGA with a smaller swing at n2
is the other way, paid in PDBUF's bandwidth.

## Budget at ss_cold

| Quantity | Plan | Route |
|---|---|---|
| Node DC | wherever the coupling allows | 0.60 to 0.62 V at 10 uA/um of NMOS, 0.46 to 0.48 V of PMOS Vsd |
| Linear-stage overdrive | at least 100 mV from a reference | NMOS and PMOS near 100 mV at 10 uA/um and 5 uA/um, set at the corner where the constant-gm current gives the least |
| Coupling corner | at or below 1.6 MHz | gate R C about 100 ns, 130 ns at most with wcs passives |
| Termination | 50 ohm within 10% at some code | (gm_n + k gm_p) of the fixed part and the code slices, k the coupling divider (about 0.9) |
| Supply current | within 45 mW at tt, ff_cold at most 1.5 times tt | the constant-gm current spreads about 1.3 to 1 over the corners |

## Start-up

The reference starts from its own kick, like the CMFB bias. The coupled PMOS gates start at 0 V
with their capacitors discharged, so the PMOS are fully on at first and pull their nodes up; then
each gate follows vbp through its coupling R C (about 100 ns), and the nodes settle about 0.5 us
after the supply, within the bias_startup window that starts at 1 us. `in` is pulled up by the
termination's diode-connected PMOS and then settles with the board tail (about 220 ns).
