* sawlm_sigbuf: gm/gm signal buffer

.subckt sawlm_sigbuf in out vbn vbp vdd vss

* driver
xdn out in vss vss sg13_lv_nmos w=58.5u l=0.13u ng=15 ; gain about 1.1 into the load
xdp out in vdd vdd sg13_lv_pmos w=117u l=0.13u ng=15 ; same 2:1 ratio as the termination

* diode load, its gate fed through a resistor
* The gate resistor and the load's own gate capacitance put a zero near the stage pole, which
* keeps the whole path above 2.8 GHz at ss_cold. There is no current in it, so DC is unchanged.
xln out gate vss vss sg13_lv_nmos w=52u l=0.13u ng=10 ; 30% over the first cut, which lifts its pole over the drawn PDBUF's input
xlp out gate vdd vdd sg13_lv_pmos w=104u l=0.13u ng=10
xrg out gate vss rppd w=1.3u l=0.6u ; about 185 ohm, the first cut's zero at 1.3 times the gate

.ends sawlm_sigbuf
