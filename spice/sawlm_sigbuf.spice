* sawlm_sigbuf: gm/gm signal buffer

.subckt sawlm_sigbuf in out vbn vbp vdd vss

* driver, both gates coupled from in
* Each gate sits at its reference through an R C of about 50 ns, so the driver runs at the
* path density wherever the termination puts in. The couplings of the whole path are this
* short so that their stacked tails settle within the start-up window.
xdn out gn vss vss sg13_lv_nmos w=144u l=0.13u ng=36 ; 1.5 times the load, for a gain of 1.2 after the couplings
xdp out gp vdd vdd sg13_lv_pmos w=288u l=0.13u ng=72 ; twice as wide as the first cut, for the pole into PDBUF's input
xcn in gn cap_cmim w=42.4u l=42.4u ; 2.7 pF, 8 times the gate with its Miller part at ff_cold
xrn vbn gn vss rppd w=0.5u l=33.2u ; 17 kohm
xcp in gp cap_cmim w=56.6u l=56.6u ; 4.9 pF
xrp vbp gp vss rppd w=0.5u l=19.2u ; 9.5 kohm

* load
* The gate resistor and the load's own gate capacitance put a zero near the stage pole. The
* load PMOS takes its signal after the resistor too, and its DC from vbp.
xln out gate vss vss sg13_lv_nmos w=96u l=0.13u ng=24
xlp out gl vdd vdd sg13_lv_pmos w=192u l=0.13u ng=48
xrg out gate vss rppd w=2.6u l=0.6u ; about 90 ohm
xcl gate gl cap_cmim w=43.8u l=43.8u ; 2.9 pF
xrl vbp gl vss rppd w=0.5u l=15u ; 7.5 kohm, half the driver's R C, because the load's own feedback doubles it

.ends sawlm_sigbuf
