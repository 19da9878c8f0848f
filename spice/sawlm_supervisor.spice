* sawlm_supervisor: supply supervisor, ok high while vdd is above a bandgap trip

.subckt sawlm_supervisor ok vdd vss

* At the trip the two collector currents are equal, so VBE1 - VBE2 = VT ln 40 is the tap
* difference x1 - x2 plus the drop on xr1. The tail current (x1 - VBE1) / xre brings VBE in
* with the weight xr1 / (2 xre), which cancels the drift of the PTAT part. VBE then enters
* with a weight below one, which puts the trip near 0.98 V rather than at the 1.2 V bandgap.
* The pair is biased from vdd through the divider, so there is no loop to start.

* supply divider
xrh vdd top vss rppd w=1u l=35.9u ; 9.4 kohm, 3% of the divider for 30 mV of hysteresis
xra top x1 vss rppd w=1u l=194.35u ; 50.6 kohm, x1 at 0.8 of vdd
xrm x1 x2 vss rppd w=1u l=67.2u ; 17.5 kohm, sets the trip
xrb x2 vss vss rppd w=1u l=855.35u ; 222.5 kohm, 4 uA in the divider at 1.2 V
xsh top okb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 ; 270 ohm at ss_cold, 3% of xrh
* The tap capacitors give the step of the taps a finite slope when xsh switches. Without them
* two of 30 mismatch samples at ff_cold stopped at that step with 'timestep too small'.
xcx1 x1 vss cap_cmim w=11.5u l=11.5u ; 0.2 pF, 10 ns on the divider
xcx2 x2 vss cap_cmim w=11.5u l=11.5u ; 0.2 pF

* bandgap pair
* The kit draws its 10% area mismatch once for each HBT instance, whatever its Nx, so the
* 40:1 ratio is built from separate instances: 4 of Nx=1 against 16 of Nx=10. Self-heating
* is off because each device carries well under 1 uA and the model's thermal node stalls
* at zero current.
xq1a c1 x1 tail vss npn13G2 Nx=1 selft=0
xq1b c1 x1 tail vss npn13G2 Nx=1 selft=0
xq1c c1 x1 tail vss npn13G2 Nx=1 selft=0
xq1d c1 x1 tail vss npn13G2 Nx=1 selft=0
xq2a c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2b c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2c c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2d c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2e c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2f c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2g c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2h c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2i c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2j c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2k c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2l c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2m c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2n c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2o c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2p c2 x2 e2 vss npn13G2 Nx=10 selft=0
xr1 e2 tail vss rppd w=1u l=152.4u ; 39.7 kohm
xre tail vss vss rppd w=1u l=277.4u ; 72.2 kohm, 1 to 2 uA in each side at the trip

* collector loads
* Both collectors sit one PMOS diode below vdd, so the pair sees the same VCE. A 1% error in
* one mirror device moves the trip by 1.5 to 3 mV at ss_cold.
xpa c1 c1 vdd vdd sg13_lv_pmos w=8u l=4u ng=2 ; 32 um2 for matching
xpb c2 c2 vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xpac o c1 vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xpbc nd c2 vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xnd nd nd vss vss sg13_lv_nmos w=4u l=4u ; 16 um2 for matching
xnc o nd vss vss sg13_lv_nmos w=4u l=4u

* low-supply default
* With no current in the pair, the leakage of xleak holds o low. xco, xcb and xck hold o,
* okb and ok at that state while a fast ramp couples them up through the PMOS wells; without
* them ok followed vdd/2 to 0.23 V on a 100 ns ramp at ss_cold.
xleak o vss vss vss sg13_lv_nmos w=4u l=0.13u ; off, its leakage is far below the mirror currents
xco o vss cap_cmim w=14.2u l=14.2u ; 0.3 pF
xcb okb vdd cap_cmim w=8.2u l=8.2u ; 0.1 pF
xck ok vss cap_cmim w=8.2u l=8.2u ; 0.1 pF

* output
xi1n okb o vss vss sg13_lv_nmos w=0.5u l=0.5u ; weak, so okb rises with vdd
xi1p okb o vdd vdd sg13_lv_pmos w=4u l=0.13u
xi2n ok okb vss vss sg13_lv_nmos w=4u l=0.13u ; strong, so ok stays low at low vdd
xi2p ok okb vdd vdd sg13_lv_pmos w=2u l=0.13u

.ends sawlm_supervisor
