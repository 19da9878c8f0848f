* sawlm_cmfb: common-mode feedback and VCSEL bias source

* The sense input has its own pin so that the loop testbench can break the loop
* there. The block itself ties sense to out (sawlm_cmfb below).
.subckt sawlm_cmfb_split out sense vdd vss

* reference divider
* 1 kohm at ref, so that the start-up precharge of the filter is quick
xrref1 vdd ref vss rppd w=6u l=45u ; 2 kohm, 300 uA; 270 um2 gives about 0.5 mV (1 sigma) at ref
xrref2 ref vss vss rppd w=6u l=45u ; matched to xrref1

* low-pass filter, tau about 9.8 us
* The filter uses 750 kohm and 13 pF rather than 1 Mohm and 5 pF. The rppd body
* capacitance adds about 10 degrees of lag at 1 MHz per Mohm, and the longer tau
* keeps f_u under 1.5 MHz at ff_cold, where the loop gain is highest.
xrf1 sense f1 vss rppd w=0.5u l=480u ; 250 kohm, narrowest rppd for the least body capacitance
xrf2 f1 f2 vss rppd w=0.5u l=480u ; 250 kohm
xrf3 f2 filt vss rppd w=0.5u l=480u ; 250 kohm
xcf1 filt vdd cap_cmim w=66u l=66u ; 6.5 pF, half to vdd so filt starts at VDD/2
xcf2 filt vss cap_cmim w=66u l=66u ; 6.5 pF, half to vss

* constant-gm bias, 18 uA at tt
xmb1 nb nb vss vss sg13_lv_nmos w=40u l=2u ng=8 ; weak inversion, long L against DIBL
xmc1 nc nc nb vss sg13_lv_nmos w=10u l=1u ng=2 ; cascode diode, holds xmb2 drain at xmb1 drain
xmb2 x2 nb rb vss sg13_lv_nmos w=160u l=2u ng=32 ; K = 4
xmc2 pb nc x2 vss sg13_lv_nmos w=10u l=1u ng=2 ; matched to xmc1
xrb rb vss vss rppd w=2u l=19u ; 2.5 kohm sets the pair gm
xmb3 pb pb vdd vdd sg13_lv_pmos w=20u l=1u ng=5 ; low Vsg keeps xmc2 saturated at 1.08 V
xmb4 nc pb vdd vdd sg13_lv_pmos w=20u l=1u ng=5 ; 1:1 with xmb3

* start-up
* su follows vdd through xcs until the sink mirror runs (d7 up). While su is high,
* xms2 kicks the bias.
xcs vdd su cap_cmim w=16u l=16u ; 0.38 pF
xms1 su vss vdd vdd sg13_lv_pmos w=0.5u l=20u ; about 0.5 uA hold-up
xms2 pb su vss vss sg13_lv_nmos w=0.5u l=2u ; weak kick, limits the bias overshoot
xms3 su d7 vss vss sg13_lv_nmos w=10u l=5u ng=2 ; 1/28 of xm7, 5 uA against xms1

* filter precharge and fast settle
* With the cathode supply on and vdd at 0, the VCSEL pulls out, and through the filter
* the filter node, about 0.23 V below vss. The 10 us filter cannot recover that within
* 1 us, so the filter node is tied to the reference until the supply and the bias are
* both up. Nothing here follows vdd through a capacitor, so a slow ramp gets the same
* precharge as a fast one.
* While the filter node is held the loop is open, and out sits wherever the source's
* open-loop current puts it, 0.3 V above VDD/2 at ff and 1.32 V. So we keep the hold
* short and then bypass xrf1 and xrf2 for about a microsecond, which triples the loop
* bandwidth (still 61 deg of margin or more) while out and the board tail at in settle.
* Sense and f2 are within millivolts of each other when the bypass opens, so it leaks
* nothing later.

* supply detector, trips at 0.7 to 0.9 V over the corners
xrs1 vdd supply_tap vss rppd w=0.5u l=130u ; 70 kohm, 0.36 of vdd at supply_tap
xrs2 supply_tap vss vss rppd w=0.5u l=75u ; 40 kohm, 11 uA in the divider at 1.2 V
xsd1 supply_low pb vdd vdd sg13_lv_pmos w=1u l=1u ; 1/20 of xmb3, about 1 uA
xsd2 supply_low supply_tap vss vss sg13_lv_nmos w=2u l=1u ; 1 uA at its threshold, so the trip follows Vth

* release timers, both started by the later of bias and supply
xtm1 timer pb vdd vdd sg13_lv_pmos w=2u l=1u ; about 2 uA
xtm2 timer supply_low vss vss sg13_lv_nmos w=0.5u l=0.5u ; resets the timer while vdd is low
xct timer vss cap_cmim w=25u l=25u ; 0.9 pF, hold ends 0.20 to 0.34 us after vdd
xtf1 timer_fast pb vdd vdd sg13_lv_pmos w=1u l=1u ; 1/20 of xmb3, about 1 uA
xtf2 timer_fast supply_low vss vss sg13_lv_nmos w=0.5u l=0.5u ; same as xtm2
xctf timer_fast vss cap_cmim w=36u l=36u ; 1.9 pF, bypass opens 0.6 to 1.4 us after vdd

* fast-settle bypass
xfs1 fast timer_fast vss vss sg13_lv_nmos w=0.5u l=0.13u ; static, minimum size
xfs2 fast timer_fast vdd vdd sg13_lv_pmos w=1u l=0.13u
xfs3 fast_n fast vss vss sg13_lv_nmos w=0.5u l=0.13u
xfs4 fast_n fast vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn sense fast f2 vss sg13_lv_nmos w=2u l=0.13u ; on-resistance far below the 500 kohm it shorts
xbp sense fast_n f2 vdd sg13_lv_pmos w=4u l=0.13u ; twice xbn for the same on-resistance

* precharge switch
xpc1 precharge timer vss vss sg13_lv_nmos w=0.5u l=0.13u ; static, minimum size
xpc2 precharge timer vdd vdd sg13_lv_pmos w=1u l=0.13u
xpc3 precharge_n precharge vss vss sg13_lv_nmos w=0.5u l=0.13u
xpc4 precharge_n precharge vdd vdd sg13_lv_pmos w=1u l=0.13u
xpn filt precharge ref vss sg13_lv_nmos w=20u l=0.13u ng=4 ; pass gate, about 30 ns with the filter
xpp filt precharge_n ref vdd sg13_lv_pmos w=40u l=0.13u ng=8 ; twice xpn for the same on-resistance

* input pair and tail
xm1 d1 filt tail vss sg13_lv_nmos w=120u l=0.5u ng=24 ; weak inversion, gm/Id about 21; 60 um2
xm2 d2 ref tail vss sg13_lv_nmos w=120u l=0.5u ng=24 ; matched to xm1
xmt tail nb vss vss sg13_lv_nmos w=320u l=2u ng=64 ; 8 x xmb1, 150 uA at tt

* loads and mirrors
* The gate node takes 2 I from xm8 and 23/12 I from xm5, so only the difference,
* about 10 uA, flows in the replica xmd. That small share sets the loop gain, and the
* replica makes the source current follow the bias over corners.
xm3 d1 d1 vdd vdd sg13_lv_pmos w=36u l=1u ng=12 ; strong inversion, small share of the offset
xm4 d2 d2 vdd vdd sg13_lv_pmos w=36u l=1u ng=12 ; matched to xm3
xm5 gate d1 vdd vdd sg13_lv_pmos w=69u l=1u ng=23 ; 23/12 of xm3
xm6 d7 d2 vdd vdd sg13_lv_pmos w=72u l=1u ng=24 ; 2 x xm4
xm7 d7 d7 vss vss sg13_lv_nmos w=280u l=5u ng=56 ; long L, its output conductance loads the gate node
xm8 gate d7 vss vss sg13_lv_nmos w=280u l=5u ng=56 ; saturated down to 0.23 V (11 mA, ss_hot)

* replica and source
xcg gate vdd cap_cmim w=32u l=32u ; 1.5 pF holds the gate at high frequency, so the source stays a current source
xmd gate gate vdd vdd sg13_lv_pmos w=0.4u l=0.13u ; 1/600 of xmo, 10 uA at 6 mA
xmo out gate vdd vdd sg13_lv_pmos w=240u l=0.13u ng=48 ; 11 mA in saturation at 0.54 V, ss_hot; about 155 fF on out

* out clamp
* With the cathode supply on and vdd still at 0, the VCSEL pulls out below vss. This NMOS, off
* in operation, holds out above -0.3 V, where the drain junctions on out stay off.
xclamp out vss vss vss sg13_lv_nmos w=100u l=0.13u ng=20

.ends sawlm_cmfb_split

.subckt sawlm_cmfb out vdd vss
xsplit out out vdd vss sawlm_cmfb_split
.ends sawlm_cmfb
