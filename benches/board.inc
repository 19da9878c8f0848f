* sawlm bench board: codes, input coupling, pads, bond wires and the VCSEL
* The device under test is placed by dut.inc, or by the loop testbench with its loop break.

.param ivcsel_mean=6m
.csparam vsupply={vdd}
.csparam ivcsel_mean={ivcsel_mean}

* code pins, driven from vdd or vss by the control section
vterm2 term2 0 dc 0
vterm1 term1 0 dc 0
vterm0 term0 0 dc 0
valpha2 alpha2 0 dc {vdd}
valpha1 alpha1 0 dc 0
valpha0 alpha0 0 dc 0
vbeta2 beta2 0 dc {vdd}
vbeta1 beta1 0 dc 0
vbeta0 beta0 0 dc 0
vpga3 pga3 0 dc {vdd}
vpga2 pga2 0 dc {vdd}
vpga1 pga1 0 dc {vdd}
vpga0 pga0 0 dc {vdd}

* input: 50 ohm source at src, board coupling, bond wire, pad
rsource src board 50
ccouple board pin 2.2n
lbondin pin in 0.5n
xpadin in 0 cparasitic c=150f

* output: pad, bond wire, VCSEL to the cathode supply
xpadout out 0 cparasitic c=150f
lbondout out anode 0.5n
nvcsel anode cathode ij popt vcsel850
.model vcsel850 vcsel
vcathode cathode 0 dc -1.4

* cathode reference: a VCSEL of its own, anode held at VDD/2 through its bond wire
* The trim sets the cathode here, so every mismatch sample of a corner gets the same
* voltage and the CMFB offset, which has no trim, reaches the levels.
vanoderef anoderef_pad 0 dc {vdd/2}
lbondref anoderef_pad anoderef 0.5n
nvcselref anoderef cathoderef ijref poptref vcsel850
vcathoderef cathoderef 0 dc -1.4
