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
| Termination (`in`) | diode-connected slices (fixed part and binary code slices), gate on `in` | per slice, gate coupled from `in` through cap_cmim and biased from vbp through rppd, so it acts as a diode above the coupling corner |
| SIGBUF driver | gate on `in`, density of the termination's NMOS | gate coupled from `in`, biased from vbp |
| SIGBUF load (n1) | diode-connected, gate fed through the existing rppd for its zero | gate coupled from n1, biased from vbp |
| PDBUF driver | unchanged: split gate, replica bias, alpha and beta legs (D10's W range) | unchanged |
| PDBUF load (n2) | diode-connected, gate through its rppd | gate coupled from n2, biased from vbp |
| PGA units | gate on n2, density of PDBUF's load NMOS | gate coupled from n2, biased from vbp |

A stage's gain is the ratio of driver to load conductance. Driver and load keep the same NMOS to
PMOS width ratio, so the gain below the coupling corner (NMOS only) equals the gain above it, and
the couplings add no shelf to the response.

The reference is a new block, sawlm_bias: a constant-gm core (an NMOS beta multiplier with an
rppd in the source of its wide device, long channels, cascoded, with a start-up kick), whose
current is copied into a diode-connected sg13_lv PMOS of the signal path's channel length. Its
gate is vbp, decoupled to vdd by a MIM capacitor. The PMOS of the path run at the replica's
density, and the NMOS at the density that the PMOS current and their own widths give. The gm of
each stage then follows one rppd, as do the termination's conductance and the poles.

The PDBUF drivers keep their split gates and the W range of D10. Their mirror legs now take the
reference current in place of the blend of a trip-point replica and a resistor current, because
the trip-point part collapses at the headroom corner.

No well bias is used.

## Budget at ss_cold

| Quantity | Plan | Route |
|---|---|---|
| Node DC | wherever the coupling allows | 0.60 to 0.62 V at 10 uA/um of NMOS, 0.46 to 0.48 V of PMOS Vsd |
| Linear-stage overdrive | at least 100 mV from a reference | NMOS and PMOS near 100 mV at 10 uA/um and 5 uA/um, set at the corner where the constant-gm current gives the least |
| Coupling corner | at or below 1.6 MHz | gate R C about 100 ns, 130 ns at most with wcs passives |
| Termination | 50 ohm within 10% at some code | (gm_n + k gm_p) of the fixed part and the code slices, k the coupling divider (about 0.9) |
| Supply current | within 45 mW at tt, ff_cold at most 1.5 times tt | the constant-gm current spreads about 1.3 to 1 over the corners |

## Start-up

The reference starts from its own kick, like the CMFB bias. Before it is up the PMOS of the path
are off and each node falls to 0 V through its NMOS diode. Once vbp settles (tens of ns), each
PMOS gate follows vbp through its coupling R C (about 100 ns), so the nodes settle about 0.5 us
after the supply, within the bias_startup window that starts at 1 us.
