* sawlm_sigbuf: gm/gm signal buffer

.subckt sawlm_sigbuf in out vbn vbp vdd vss

* driver, both gates coupled from in
* Each gate sits at its reference through an R C of about 100 ns, so the driver runs at the
* path density wherever the termination puts in.
xdn out gn vss vss sg13_lv_nmos w=144.000u l=0.13u ng=36 ; 1.5 times the load, for a gain of 1.2 after the couplings
xdp out gp vdd vdd sg13_lv_pmos w=288.000u l=0.13u ng=72
xcn in gn cap_cmim w=42.426u l=42.426u ; 1.35 pF, 8 times the gate with its Miller part at ff_cold
xrn vbn gn vss rppd w=0.5u l=33.2u ; 67 kohm
xcp in gp cap_cmim w=56.569u l=56.569u ; 2.45 pF
xrp vbp gp vss rppd w=0.5u l=19.2u ; 38 kohm

* load
* The gate resistor and the load's own gate capacitance put a zero near the stage pole. The
* load PMOS takes its signal after the resistor too, and its DC from vbp.
xln out gate vss vss sg13_lv_nmos w=96.000u l=0.13u ng=24
xlp out gl vdd vdd sg13_lv_pmos w=192.000u l=0.13u ng=48
xrg out gate vss rppd w=2.6u l=0.6u ; about 90 ohm
xcl gate gl cap_cmim w=43.841u l=43.841u ; 1.45 pF
xrl vbp gl vss rppd w=0.5u l=15.0u ; 30 kohm, half the driver's R C, because the load's own feedback doubles it

.ends sawlm_sigbuf
