* sawlm_term: programmable 1/gm input termination

.subckt sawlm_term in term2 term1 term0 vbn vbp vdd vss

* code bit complements
xbn0 term0_n term0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; static, minimum size
xbp0 term0_n term0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn1 term1_n term1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp1 term1_n term1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn2 term2_n term2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp2 term2_n term2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* Each part is a diode-connected inverter with a PMOS current source from vbp beside it. The
* source sets the NMOS current, so the conductance follows the reference; the inverter's PMOS
* is an eighth of a balanced one, which keeps the spread over the corners within the code range.

* fixed part
xfn in in vss vss sg13_lv_nmos w=48u l=0.13u ng=12 ; 50 ohm alone at ff_cold, code 0
xfp in in vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xfs in vbp vdd vdd sg13_lv_pmos w=96u l=0.13u ng=24 ; twice the NMOS, at the path density

* binary slices
* A slice of 12u NMOS is about 1.5 mS at ss_cold, so 50 ohm falls between two codes within 10%
* at every corner.
xs0n in in s0n vss sg13_lv_nmos w=12u l=0.13u ng=3 ; 1 slice
xs0p in in s0p vdd sg13_lv_pmos w=3u l=0.13u
xs0s in vbp s0p vdd sg13_lv_pmos w=24u l=0.13u ng=6
xw0n s0n term0 vss vss sg13_lv_nmos w=36u l=0.13u ng=12 ; 3x the slice, under 10% gm loss
xw0p s0p term0_n vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 ; about 20 mV drop at the slice current

xs1n in in s1n vss sg13_lv_nmos w=24u l=0.13u ng=6 ; 2 slices
xs1p in in s1p vdd sg13_lv_pmos w=6u l=0.13u ng=2
xs1s in vbp s1p vdd sg13_lv_pmos w=48u l=0.13u ng=12
xw1n s1n term1 vss vss sg13_lv_nmos w=72u l=0.13u ng=24
xw1p s1p term1_n vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16

xs2n in in s2n vss sg13_lv_nmos w=48u l=0.13u ng=12 ; 4 slices
xs2p in in s2p vdd sg13_lv_pmos w=12u l=0.13u ng=4
xs2s in vbp s2p vdd sg13_lv_pmos w=96u l=0.13u ng=24
xw2n s2n term2 vss vss sg13_lv_nmos w=144u l=0.13u ng=48
xw2p s2p term2_n vdd vdd sg13_lv_pmos w=160u l=0.13u ng=32

* power-up charger
* The board capacitor must charge to the DC of in within a few hundred ns, which the
* termination's own current does at about 0.5 V/us. xch pulls in up while its low-passed
* copy sits more than about 20 mV below vbn and is off in operation: the data's mean over
* 15 ns stays within a few mV of the DC, which lies at or above vbn.
xch in chg vdd vdd sg13_lv_pmos w=48u l=0.13u ng=12 ; about 6 mA at in = 0.5 V, ss_cold
xrs in sense vss rppd w=0.5u l=60u ; 30 kohm
xcs sense vss cap_cmim w=13u l=13u ; 0.25 pF, 15 ns with the pair's gate

* comparator, then two inverters for a sharp turn-off
* 2:1 puts the threshold n kT/q ln 2 below vbn, about 20 mV.
xct tail vbn vss vss sg13_lv_nmos w=2u l=0.13u
xc1 cmir sense tail vss sg13_lv_nmos w=8u l=1u ng=2
xc2 cout vbn tail vss sg13_lv_nmos w=4u l=1u
xc3 cmir cmir vdd vdd sg13_lv_pmos w=4u l=1u
xc4 cout cmir vdd vdd sg13_lv_pmos w=4u l=1u
xi1n cout_n cout vss vss sg13_lv_nmos w=0.5u l=0.13u
xi1p cout_n cout vdd vdd sg13_lv_pmos w=1u l=0.13u
xi2n chg cout_n vss vss sg13_lv_nmos w=2u l=0.13u
xi2p chg cout_n vdd vdd sg13_lv_pmos w=4u l=0.13u

.ends sawlm_term
