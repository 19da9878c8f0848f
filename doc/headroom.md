# Stage bias at the headroom corner

At ss, 1.08 V, -10 C the self-biased inverters of the first design sat with both devices near
threshold, because Vtn + |Vtp| is about equal to the supply there. A 10/20 um inverter with its
gate on its drain carries 31 uA, against 237 uA at tt, so the termination reached only 85 ohm at
code 7 and the path's bandwidth fell to 1.23 GHz. The devices themselves are fast enough at that
corner once their current is set by something other than the trip point. Every linear stage now
takes its current from a reference, sawlm_bias, and finds its own DC.

## How the stages are biased

Every node of the signal path (`in`, SIGBUF's output n1 and PDBUF's output n2) is held at DC by a
diode-connected NMOS, and the PMOS of the path are current sources whose gates are biased from
vbp and coupled to the signal through a MIM capacitor. Each node therefore sits at the NMOS
gate-source voltage of the reference density (about 0.61 V at ss_cold, 0.57 V at tt and 0.54 V
at ff_cold), not at a trip point, and the PMOS get the rest of the supply as drain headroom.

| Stage | NMOS | PMOS |
|---|---|---|
| Termination (`in`) | diode-connected slices (fixed part and binary code slices) | per slice a small diode-connected PMOS and a current source, the sources' gates coupled from `in` on one node and biased from vbp |
| SIGBUF driver | gate coupled from `in`, biased from vbn | gate coupled from `in`, biased from vbp |
| SIGBUF load (n1) | diode-connected through its gate resistor | gate coupled from behind that resistor, biased from vbp |
| PDBUF driver | split gate, replica bias, alpha and beta legs fed from vbp and vbn | the same |
| PDBUF load (n2) | diode-connected through its gate resistor | gate coupled from n2, biased from vbp |
| PGA units | gate on n2, at the density of PDBUF's load NMOS | gate coupled from n2 per code bit, biased from vbp |

Above the coupling corners each coupled PMOS acts as the PMOS half of an inverter, so the stages
stay complementary over the signal swing. This matters most in the termination: with the
sources' gates held at vbp the 1/gm was the NMOS diodes alone, and the levels at `in` came out
with steps of 76, 103 and 146 mV at ss_cold (design failure notes). The couplings' R C is about
50 ns (60 ns with wcs passives), short enough that their stacked tails settle within the start-up
window and far below the PRBS7 pattern's 31.5 MHz repetition.

The termination keeps its diode-connected slices small, so that the spread over the corners fits
the 3-bit code, and has a power-up charger. For about 0.8 us after power-up an amplifier holds
`in` at the DC of a quarter replica of the fixed part, so the discharged 2.2 nF board capacitor
charges through the source's 50 ohm alone. After that the charger is off for good, so data never
reaches it. The hold is linear, with its dominant pole at the charger's gate; a charger switched
by logic held `in` in a limit cycle for the whole hold (design failure notes).

## The reference

sawlm_bias is a constant-gm core, an NMOS beta multiplier (L = 2 um, K = 4) with a 2.5 kohm rppd
in the source of the wide device and no stacked diodes, since two PMOS Vsg do not fit in 1.08 V
at ss_cold (review H9). An always-on weak pull-up kicks it at any ramp. Its current sets vbn in a
diode-connected NMOS of the path's channel length and finger width (4 um fingers, because the
kit's NMOS density at a given Vgs rises by a fifth from 2 to 4 um fingers). vbp is servoed by a
five-transistor amplifier so that a replica PMOS with its drain on an NMOS diode of the path's
density carries the reference current (review H8). A diode-connected replica would sit at its
own Vsg while the path's PMOS sit at vdd minus the NMOS Vgs, and the current would spread
1.4 to 1 over the corners on that alone.

The core holds the gm of its own long device, not of the short path devices. On the core alone
the current into the vbn diode rose 2.1 times from ss_cold to ff, 1.32 V, 85 C, and a path NMOS's
gm 1.6 times, so the path reached 4.38 GHz there against 2.91 GHz at ss_cold, fast enough to ring
the VCSEL at its lowest level (design failure notes). About 40% of the vbn current at ss_cold
therefore comes from a second share, a weak-inversion Vgs over a 16 kohm rppd. xc1 is fed a
quarter of the core current at xmb1's density, so its gate x sits at nb, and xc2 closes a local
loop that carries x / R3 into a PMOS mirror onto vbn. x falls from 0.318 V at ss_cold to 0.244 V
at ff_hot while R3 falls with the bcs sheet resistance, so this share stays nearly constant while
the core's doubles, and the core's mirror (xmo) is cut to keep ss_cold as before. The loop starts
with the core and has settled 200 ns after a 100 ns supply ramp at ss_cold (scratch run of the
reference alone). The bias_loop testbench opens it and the vbp servo at one gate each inside the
core, with the blocks' gate networks on vbn and vbp, and reads 74 to 81 deg and 145 to 153 deg of
phase margin at the five corners (CI run of commit 261826a).

| Corner | vbn | vbp | Current into the vbn diode | Path NMOS gm (4 um) | Before the share |
|---|---|---|---|---|---|
| tt | 0.559 V | 0.651 V | 62.0 uA | 0.713 mS | 0.778 mS |
| ss_cold | 0.612 V | 0.454 V | 49.3 uA | 0.621 mS | 0.621 mS |
| ss_hot | 0.581 V | 0.482 V | 60.2 uA | 0.638 mS | 0.707 mS |
| ff_cold | 0.530 V | 0.822 V | 66.2 uA | 0.807 mS | 0.879 mS |
| ff_hot | 0.501 V | 0.852 V | 82.3 uA | 0.847 mS | 0.987 mS |

These are scratch operating points of the reference with one path NMOS and one path PMOS, their
drains at VDD/2, on commit 2a376b3 and, for the last column, on commit 5150da8.

PDBUF's drivers keep their split gates and the W range of D10 rather than the 100 mV floor of
the linear stages (review H2). Their mirror legs take the reference current, because the
trip-point part of the old blend collapses at this corner, so W now follows the reference's
NMOS overdrive (0.65 to 0.91 of it at code 4) and is not held in volts (P1, listed).

No well bias is used (review H5).

## Headroom at the binding corner

n2 sits at the NMOS Vgs, about 60 mV above VDD/2 at ss_cold, so the swing at PDBUF's output
leaves the driver PMOS less drain headroom at the top than the NMOS has at the bottom, which
compresses one end more than the other (review H7). That is even order, which alpha trims. The
eye trim picks alpha 0 at ss_cold, the end of its range, so the centre of alpha is listed.
