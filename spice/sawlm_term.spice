* sawlm_term: programmable 1/gm input termination

.subckt sawlm_term in term2 term1 term0 vbn vbp vdd vss

* code bit complements
xbn0 term0_n term0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; static, minimum size
xbp0 term0_n term0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn1 term1_n term1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp1 term1_n term1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn2 term2_n term2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp2 term2_n term2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* Each part is a diode-connected inverter with a PMOS current source beside it. The sources
* carry the path density from vbp, so the NMOS current and the conductance follow the
* reference. The inverter's PMOS is an eighth of a balanced one, which keeps the spread over
* the corners within the code range.

* source gates
* The gates are coupled from in and biased from vbp, so in operation each source acts as the
* PMOS half of a diode-connected inverter and the 1/gm stays linear over the 300 mVpp input.
* Held at vbp, the NMOS alone set the conductance, and the steps between the static levels
* at tt spread from 2.2 to 3.8 mA.
xcg in gs cap_cmim w=42u l=42u ; 2.6 pF, 8 times the gates
xrg vbp gs vss rppd w=0.5u l=34u ; 17 kohm, R C about 50 ns

* fixed part
xfn in in vss vss sg13_lv_nmos w=32u l=0.13u ng=8 ; 50 ohm alone at ff_cold, code 0
xfp in in vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xfs in gs vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16 ; twice the NMOS, at the path density

* binary slices
* A slice of 6u NMOS is about 1.7 mS at ss_cold, so 50 ohm falls between two codes within 10%
* at every corner.
xs0n in in s0n vss sg13_lv_nmos w=6u l=0.13u ng=2 ; 1 slice
xs0p in in s0p vdd sg13_lv_pmos w=1.5u l=0.13u
xs0s in gs s0p vdd sg13_lv_pmos w=12u l=0.13u ng=3
xw0n s0n term0 vss vss sg13_lv_nmos w=18u l=0.13u ng=6 ; 3x the slice, under 10% gm loss
xw0p s0p term0_n vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ; about 20 mV drop at the slice current

xs1n in in s1n vss sg13_lv_nmos w=12u l=0.13u ng=4 ; 2 slices
xs1p in in s1p vdd sg13_lv_pmos w=3u l=0.13u
xs1s in gs s1p vdd sg13_lv_pmos w=24u l=0.13u ng=6
xw1n s1n term1 vss vss sg13_lv_nmos w=36u l=0.13u ng=12
xw1p s1p term1_n vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8

xs2n in in s2n vss sg13_lv_nmos w=24u l=0.13u ng=6 ; 4 slices
xs2p in in s2p vdd sg13_lv_pmos w=6u l=0.13u ng=2
xs2s in gs s2p vdd sg13_lv_pmos w=48u l=0.13u ng=12
xw2n s2n term2 vss vss sg13_lv_nmos w=72u l=0.13u ng=24
xw2p s2p term2_n vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16

* power-up charger
* The board capacitor must charge to the DC of in within a few hundred ns, which the
* termination's own current does at about 0.5 V/us. For about 0.8 us after power-up, xch
* holds in at the DC of a replica of the fixed part, so that the capacitor charges through the
* source's 50 ohm alone. After that the charger is off for good, so data never reaches it.
* The hold is linear: the comparator's output drives xch's gate, so in settles on the replica
* within tens of ns. A charger switched by logic kept the input in a 170 mV limit cycle of about 3 ns
* for its whole 0.5 us hold, and took ten times the simulation steps (design failure notes).
xch in cout vdd vdd sg13_lv_pmos w=64u l=0.13u ng=16 ; about 8 mA at in = 0.5 V, ss_cold

* replica of the fixed part, a quarter of it
xrn rep rep vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; 4 um fingers like xfn
xrp rep rep vdd vdd sg13_lv_pmos w=2u l=0.13u
xrs rep vbp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4

* timer, about 0.8 us: at ss_cold in reaches the replica near 0.45 us, and the board capacitor
* then charges through the source's 50 ohm with a time constant of 110 ns
xrt1 vdd t1 vss rppd w=0.5u l=400u ; 200 kohm
xrt2 t1 timer vss rppd w=0.5u l=400u
xct timer vss cap_cmim w=36u l=36u ; 2 pF
xtn armed timer vss vss sg13_lv_nmos w=0.5u l=0.13u
xtp armed timer vdd vdd sg13_lv_pmos w=1u l=0.13u

* amplifier of in against the replica
* xrsense keeps the pair's gate off in at GHz: about 4 fF of in at 2 GHz. With the small gate
* it is a pole near 1.5 GHz, well above the loop's unity gain.
xrsense in sense vss rppd w=0.5u l=20u ; 10 kohm
* The bleeds keep the mirror on, so that it recovers within ns after in has overshot.
xcb tail vbn vss vss sg13_lv_nmos w=2u l=0.13u
xc1 cmir sense tail vss sg13_lv_nmos w=2u l=0.5u ; 1 um2, a few mV of offset against tens of mV of hold error
xc2 cout rep tail vss sg13_lv_nmos w=2u l=0.5u
xc3 cmir cmir vdd vdd sg13_lv_pmos w=4u l=1u
xc4 cout cmir vdd vdd sg13_lv_pmos w=4u l=1u
xbl1 cmir vbn vss vss sg13_lv_nmos w=0.5u l=0.13u
xbl2 cout vbn vss vss sg13_lv_nmos w=0.5u l=0.13u
* The dominant pole of the hold is at cout, with the unity gain near 150 MHz. The capacitor
* goes to vdd, so a supply ramp leaves xch off; the pair slews it at about 50 V/us.
xcc cout vdd cap_cmim w=18u l=18u ; 0.5 pF
* charger off for good once the timer ends
xpu cout armed vdd vdd sg13_lv_pmos w=2u l=0.13u ; holds cout within 0.1 V of vdd against the pair

.ends sawlm_term
