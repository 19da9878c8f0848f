* sawlm_pdbuf: pre-distorting gm/gm buffer

.subckt sawlm_pdbuf in out alpha2 alpha1 alpha0 beta2 beta1 beta0 vbn vbp vdd vss

* beta bit complements
xbn0 beta0_n beta0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; static, minimum size
xbp0 beta0_n beta0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn1 beta1_n beta1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp1 beta1_n beta1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn2 beta2_n beta2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp2 beta2_n beta2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* NMOS gate bias
* PMOS legs on vbp feed the NMOS replica. They are drawn in 2.5 um fingers, the reference's
* own finger, so every um of leg carries about vbp's density. Code 0 carries two fingers and
* each step one more, so code 4 carries six (33% to 150% of code 4), which is half the
* current of the first drawing. The switches sit in the drains, where they leave the legs'
* Vsg exact.
xnbase biasn vbp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xnb0 snb0 vbp vdd vdd sg13_lv_pmos w=2.5u l=0.13u
xnb0s biasn beta0_n snb0 vdd sg13_lv_pmos w=2.5u l=0.13u
xnb1 snb1 vbp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xnb1s biasn beta1_n snb1 vdd sg13_lv_pmos w=5u l=0.13u ng=2
xnb2 snb2 vbp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xnb2s biasn beta2_n snb2 vdd sg13_lv_pmos w=10u l=0.13u ng=4

xnrep biasn biasn vss vss sg13_lv_nmos w=17.26u l=0.13u ng=4 ; driver over 7.5, same fingers
* The NMOS legs' narrow fingers carry 50 to 78% of the driver's current density over the
* corners, so an NMOS segment also raises the NMOS current by a few percent.
xnra0 biasn biasn snra0 vss sg13_lv_nmos w=1.28u l=0.13u ; alpha segments over 7.5
xnra0s snra0 alpha0 vss vss sg13_lv_nmos w=3.84u l=0.13u
xnra1 biasn biasn snra1 vss sg13_lv_nmos w=2.56u l=0.13u ng=2
xnra1s snra1 alpha1 vss vss sg13_lv_nmos w=7.68u l=0.13u ng=2
xnra2 biasn biasn snra2 vss sg13_lv_nmos w=5.12u l=0.13u ng=4
xnra2s snra2 alpha2 vss vss sg13_lv_nmos w=15.36u l=0.13u ng=4

xnres biasn gn vss rppd w=0.5u l=27.2u ; 13.5 kohm, gate R C about 50 ns at tt
xncap gn in cap_cmim w=46.5u l=46.5u ; 3.25 pF, bottom plate on in

* PMOS gate bias
* NMOS legs on vbn feed the PMOS replica. An NMOS switch in the drain would sit near its
* threshold at ss_cold, so each leg has its switch in the source, and the base leg has an
* always-on copy of it for the same drop. Each step is 1.5 um of leg, 20% over the PMOS legs'
* share, so the PMOS driver carries about 12% more than the NMOS driver at tt. The surplus goes
* into the load NMOS, whose 6.5 um fingers carry 25% more current per um than the reference's
* 2.5 um fingers at the same Vgs, and holds out at v(vbn) at tt.
xpbase biasp vbn spbase vss sg13_lv_nmos w=3u l=0.13u
xpbases spbase vdd vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3 ; 2.5 times its leg
xpb0 biasp vbn spb0 vss sg13_lv_nmos w=1.5u l=0.13u ; half a finger of the others, a few % short at narrow W
xpb0s spb0 beta0 vss vss sg13_lv_nmos w=3.75u l=0.13u
xpb1 biasp vbn spb1 vss sg13_lv_nmos w=3u l=0.13u
xpb1s spb1 beta1 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3
xpb2 biasp vbn spb2 vss sg13_lv_nmos w=6u l=0.13u ng=2
xpb2s spb2 beta2 vss vss sg13_lv_nmos w=15u l=0.13u ng=6

xprep biasp biasp vdd vdd sg13_lv_pmos w=28.28u l=0.13u ng=5 ; driver over 7.5, same fingers
xpra0 biasp biasp spra0 vdd sg13_lv_pmos w=2.56u l=0.13u ; alpha segments over 7.5
xpra0s spra0 alpha0 vdd vdd sg13_lv_pmos w=7.68u l=0.13u
xpra1 biasp biasp spra1 vdd sg13_lv_pmos w=5.12u l=0.13u ng=2
xpra1s spra1 alpha1 vdd vdd sg13_lv_pmos w=15.36u l=0.13u ng=2
xpra2 biasp biasp spra2 vdd sg13_lv_pmos w=10.24u l=0.13u ng=4
xpra2s spra2 alpha2 vdd vdd sg13_lv_pmos w=30.72u l=0.13u ng=4

xpres biasp gp vss rppd w=0.5u l=18u ; 9.4 kohm, about 48 ns
xpcap gp in cap_cmim w=54.9u l=54.9u ; 4.5 pF

* driver
* alpha moves strength between the NMOS and PMOS at constant current, because each
* segment is switched together with its share of the replica. About 6% a step. The fixed
* devices sit two steps toward the NMOS, to centre alpha over the corners.
xdn out gn vss vss sg13_lv_nmos w=129.45u l=0.13u ng=30 ; 7.5 times the replica, same fingers
xdna0 out gn sdna0 vss sg13_lv_nmos w=9.6u l=0.13u ng=2
xdna0s sdna0 alpha0 vss vss sg13_lv_nmos w=28.8u l=0.13u ng=6 ; switches 3x their segment
xdna1 out gn sdna1 vss sg13_lv_nmos w=19.2u l=0.13u ng=4
xdna1s sdna1 alpha1 vss vss sg13_lv_nmos w=57.6u l=0.13u ng=12
xdna2 out gn sdna2 vss sg13_lv_nmos w=38.4u l=0.13u ng=8
xdna2s sdna2 alpha2 vss vss sg13_lv_nmos w=115.2u l=0.13u ng=24

* The PMOS segments are on for a low bit.
xdp out gp vdd vdd sg13_lv_pmos w=212.1u l=0.13u ng=38
xdpa0 out gp sdpa0 vdd sg13_lv_pmos w=19.2u l=0.13u ng=4
xdpa0s sdpa0 alpha0 vdd vdd sg13_lv_pmos w=57.6u l=0.13u ng=12
xdpa1 out gp sdpa1 vdd sg13_lv_pmos w=38.4u l=0.13u ng=8
xdpa1s sdpa1 alpha1 vdd vdd sg13_lv_pmos w=115.2u l=0.13u ng=24
xdpa2 out gp sdpa2 vdd sg13_lv_pmos w=76.8u l=0.13u ng=16
xdpa2s sdpa2 alpha2 vdd vdd sg13_lv_pmos w=230.4u l=0.13u ng=48

* load
* The NMOS is diode-connected, and its gate resistor puts a zero near the stage pole. The PMOS
* is a current source from vbp with its gate coupled from out, so out sits near the NMOS Vgs
* of vbn's density and the PGA's NMOS mirror it. The series resistor in the coupling does for
* the PMOS what xrg does for the NMOS. Both are kept moderate. Larger values buy bandwidth at
* ss_cold, but the outer levels then overshoot in a PRBS record and its RLM falls below the
* static one, most at ff_cold.
xln out gate vss vss sg13_lv_nmos w=97.5u l=0.13u ng=15 ; wide for the ss_cold pole, gain 0.7 at mid codes
xrg out gate vss rppd w=1.34u l=0.9u ; about 230 ohm
xlp out lgate vdd vdd sg13_lv_pmos w=195u l=0.13u ng=30 ; twice the NMOS, as vbp's density is half
xlres vbp lgate vss rppd w=0.5u l=37.2u ; 18.5 kohm, gate R C about 48 ns at tt
xlcap out lcap cap_cmim w=38u l=38u ; 2.16 pF, bottom plate on the gate side to keep it off out
xlser lcap lgate vss rppd w=5u l=1u ; 66 ohm

.ends sawlm_pdbuf
