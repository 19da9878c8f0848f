* sawlm_bias: reference for the signal path's stage currents

.subckt sawlm_bias vbn vbp vdd vss

* constant-gm core
* The pair runs near weak inversion, so the current rises with T over R. With the share below,
* xdn carries 12.3 uA/um at ss_cold and 15.5 at tt, and every path NMOS keeps more than 110 mV of
* overdrive.
xmb1 nb nb vss vss sg13_lv_nmos w=40u l=2u ng=8
xmb2 pb nb rb vss sg13_lv_nmos w=160u l=2u ng=32 ; K = 4
xrb rb vss vss rppd w=2u l=19u ; 2.5 kohm
xmb3 pb pb vdd vdd sg13_lv_pmos w=20u l=1u ng=5
xmb4 nb pb vdd vdd sg13_lv_pmos w=20u l=1u ng=5

* start-up
* su is pulled up whenever the core is off and kicks pb low; xms3 holds su near vss once the
* core runs. The kick path needs no capacitor, so it works at any ramp.
xms1 su vss vdd vdd sg13_lv_pmos w=0.5u l=20u ; about 0.5 uA hold-up
xms2 pb su vss vss sg13_lv_nmos w=0.5u l=2u
xms3 su nb vss vss sg13_lv_nmos w=5u l=2u ; 1/8 of xmb1, 2 uA against xms1

* NMOS density of the path
* The core holds the gm of its own long device, not of the short path devices, whose gm at the
* core's current rose 1.6 times from ss_cold to ff, 1.32 V, 85 C. About 40% of the vbn current
* at ss_cold is therefore a weak-inversion Vgs over an rppd, which stays nearly constant over the
* corners while the core's current doubles, so that the path is not fast enough at ff, 1.32 V,
* 85 C to ring the VCSEL at its lowest level.
xmo vbn pb vdd vdd sg13_lv_pmos w=30u l=1u ng=6 ; 1.5 x the core current

* Vgs over R share
* xc1 copies xmb1's density, so x sits at nb; xc2 closes the loop and carries x / R3.
xcm y pb vdd vdd sg13_lv_pmos w=5u l=1u ; a quarter of the core current
xc1 y x vss vss sg13_lv_nmos w=10u l=2u ng=2
xc2 pc y x vss sg13_lv_nmos w=20u l=0.5u ng=4 ; weak inversion, so y fits under xcm at ss_cold
xr3 x vss vss rppd w=0.5u l=28.5u ; 16 kohm, 20 uA at ss_cold
xcy y vss cap_cmim w=10u l=10u ; loop pole
xc3 pc pc vdd vdd sg13_lv_pmos w=20u l=1u ng=4
xc4 vbn pc vdd vdd sg13_lv_pmos w=20u l=1u ng=4

* The model's NMOS density at a given Vgs rises by a fifth from 2 to 4 um fingers, so every
* NMOS that takes its density from vbn must have 4 um fingers like xdn.
xdn vbn vbn vss vss sg13_lv_nmos w=4u l=0.13u ; 15.5 uA/um at tt
xcn vbn vss cap_cmim w=20u l=20u

* PMOS density of the path
* xrp is a path PMOS in miniature: its drain sits on an NMOS diode at the path density, so it
* sees the path's drain voltage. The amplifier moves vbp until that diode matches xdn.
xrp rep vbp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; half the density of xdn
xdr rep rep vss vss sg13_lv_nmos w=4u l=0.13u ; copy of xdn

* error amplifier
xat tail nb vss vss sg13_lv_nmos w=80u l=2u ng=16 ; twice the core current
xa1 mir rep tail vss sg13_lv_nmos w=32u l=1u ng=8 ; weak inversion
xa2 vbp vbn tail vss sg13_lv_nmos w=32u l=1u ng=8
xa3 mir mir vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xa4 vbp mir vdd vdd sg13_lv_pmos w=16u l=2u ng=4
xcp vbp vdd cap_cmim w=15u l=15u ; dominant pole of the servo

.ends sawlm_bias
