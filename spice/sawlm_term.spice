* sawlm_term: programmable 1/gm input termination

.subckt sawlm_term in term2 term1 term0 vbn vbp vdd vss

* code bit complements
xbn0 term0_n term0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; static, minimum size
xbp0 term0_n term0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn1 term1_n term1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp1 term1_n term1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn2 term2_n term2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp2 term2_n term2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* fixed part
xfn in in vss vss sg13_lv_nmos w=22u l=0.13u ng=11 ; 51 ohm alone at ff_cold, code 0
xfp in in vdd vdd sg13_lv_pmos w=44u l=0.13u ng=11 ; 2:1 puts the trip point near VDD/2

* binary slices
* One slice of 10u/20u is about 200 ohm at tt and 450 ohm at ss_hot, so code 7 reaches 50 ohm
* at ss_hot and each step stays under 20% of the conductance at tt.
xs0n in in s0n vss sg13_lv_nmos w=10u l=0.13u ng=5 ; 1 slice
xs0p in in s0p vdd sg13_lv_pmos w=20u l=0.13u ng=5
xw0n s0n term0 vss vss sg13_lv_nmos w=30u l=0.13u ng=10 ; 3x the slice, under 10% gm loss
xw0p s0p term0_n vdd vdd sg13_lv_pmos w=60u l=0.13u ng=10

xs1n in in s1n vss sg13_lv_nmos w=20u l=0.13u ng=10 ; 2 slices
xs1p in in s1p vdd sg13_lv_pmos w=40u l=0.13u ng=10
xw1n s1n term1 vss vss sg13_lv_nmos w=60u l=0.13u ng=20
xw1p s1p term1_n vdd vdd sg13_lv_pmos w=120u l=0.13u ng=20

xs2n in in s2n vss sg13_lv_nmos w=40u l=0.13u ng=20 ; 4 slices
xs2p in in s2p vdd sg13_lv_pmos w=80u l=0.13u ng=20
xw2n s2n term2 vss vss sg13_lv_nmos w=120u l=0.13u ng=40
xw2p s2p term2_n vdd vdd sg13_lv_pmos w=240u l=0.13u ng=40

.ends sawlm_term
