* sawlm_bias: reference for the signal path's stage currents

.subckt sawlm_bias vbn vbp vdd vss

* constant-gm core, 18 uA at tt
xmb1 nb nb vss vss sg13_lv_nmos w=40u l=2u ng=8 ; weak inversion, long L against DIBL
xmb2 pb nb rb vss sg13_lv_nmos w=160u l=2u ng=32 ; K = 4
xrb rb vss vss rppd w=2u l=19u ; 2.5 kohm sets the pair gm
xmb3 pb pb vdd vdd sg13_lv_pmos w=20u l=1u ng=5
xmb4 nb pb vdd vdd sg13_lv_pmos w=20u l=1u ng=5 ; 1:1 with xmb3

* start-up: su is held high until the core runs, and kicks pb low
xms1 su vss vdd vdd sg13_lv_pmos w=0.5u l=20u ; about 0.5 uA hold-up
xms2 pb su vss vss sg13_lv_nmos w=0.5u l=2u
xms3 su nb vss vss sg13_lv_nmos w=5u l=2u ; 1/8 of xmb1, 2 uA against xms1

* NMOS density of the path
xmo vbn pb vdd vdd sg13_lv_pmos w=64u l=1u ng=16 ; 3.2 x xmb3
xdn vbn vbn vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ; 15 uA/um
xcn vbn vss cap_cmim w=20u l=20u ; 0.6 pF

* PMOS density of the path
xsn vbp vbn vss vss sg13_lv_nmos w=5u l=0.13u ng=2 ; copy of xdn
xdp vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ; 7.5 uA/um
xcp vbp vdd cap_cmim w=20u l=20u ; 0.6 pF

.ends sawlm_bias
