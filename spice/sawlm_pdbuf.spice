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
* PMOS legs on vbp feed the NMOS replica. Each leg unit is two 2.5 um fingers, the
* reference's own finger, so every um of leg carries about vbp's density. Code 0 carries 2
* units, each step one more (code 4 at 6 units, 33% to 150%). The switches sit in the drains,
* where they leave the legs' Vsg exact.
xnbase biasn vbp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xnb0 snb0 vbp vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xnb0s biasn beta0_n snb0 vdd sg13_lv_pmos w=5u l=0.13u ng=2
xnb1 snb1 vbp vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4
xnb1s biasn beta1_n snb1 vdd sg13_lv_pmos w=10u l=0.13u ng=4
xnb2 snb2 vbp vdd vdd sg13_lv_pmos w=20u l=0.13u ng=8
xnb2s biasn beta2_n snb2 vdd sg13_lv_pmos w=20u l=0.13u ng=8

xnrep biasn biasn vss vss sg13_lv_nmos w=17.26u l=0.13u ng=4 ; driver over 7.5, same fingers
* The NMOS legs' narrow fingers carry 50 to 78% of the driver's current density over the
* corners, so an NMOS segment also raises the NMOS current by a few percent.
xnra0 biasn biasn snra0 vss sg13_lv_nmos w=1.28u l=0.13u ; alpha segments over 7.5
xnra0s snra0 alpha0 vss vss sg13_lv_nmos w=3.84u l=0.13u
xnra1 biasn biasn snra1 vss sg13_lv_nmos w=2.56u l=0.13u ng=2
xnra1s snra1 alpha1 vss vss sg13_lv_nmos w=7.68u l=0.13u ng=2
xnra2 biasn biasn snra2 vss sg13_lv_nmos w=5.12u l=0.13u ng=4
xnra2s snra2 alpha2 vss vss sg13_lv_nmos w=15.36u l=0.13u ng=4

xnres biasn gn vss rppd w=0.5u l=27.1u ; 27 kohm, gate R C about 100 ns at tt
xncap gn in cap_cmim w=46.5u l=46.5u ; 3.25 pF, bottom plate on in

* PMOS gate bias
* NMOS legs on vbn feed the PMOS replica. An NMOS switch in the drain would sit near its
* threshold at ss_cold, so each leg has its switch in the source, and the base leg has an
* always-on copy of it for the same drop. The units are 3 um fingers, 20% over the PMOS legs'
* share, so the PMOS driver carries about 12% more than the NMOS driver at tt. The surplus goes
* into the load NMOS, whose 6.5 um fingers carry 25% more current per um than the reference's
* 2.5 um fingers at the same Vgs, and holds out at v(vbn) at tt.
xpbase biasp vbn spbase vss sg13_lv_nmos w=6u l=0.13u ng=2
xpbases spbase vdd vss vss sg13_lv_nmos w=15u l=0.13u ng=6 ; 2.5 times its leg
xpb0 biasp vbn spb0 vss sg13_lv_nmos w=3u l=0.13u
xpb0s spb0 beta0 vss vss sg13_lv_nmos w=7.5u l=0.13u ng=3
xpb1 biasp vbn spb1 vss sg13_lv_nmos w=6u l=0.13u ng=2
xpb1s spb1 beta1 vss vss sg13_lv_nmos w=15u l=0.13u ng=6
xpb2 biasp vbn spb2 vss sg13_lv_nmos w=12u l=0.13u ng=4
xpb2s spb2 beta2 vss vss sg13_lv_nmos w=30u l=0.13u ng=12

xprep biasp biasp vdd vdd sg13_lv_pmos w=28.28u l=0.13u ng=5 ; driver over 7.5, same fingers
xpra0 biasp biasp spra0 vdd sg13_lv_pmos w=2.56u l=0.13u ; alpha segments over 7.5
xpra0s spra0 alpha0 vdd vdd sg13_lv_pmos w=7.68u l=0.13u
xpra1 biasp biasp spra1 vdd sg13_lv_pmos w=5.12u l=0.13u ng=2
xpra1s spra1 alpha1 vdd vdd sg13_lv_pmos w=15.36u l=0.13u ng=2
xpra2 biasp biasp spra2 vdd sg13_lv_pmos w=10.24u l=0.13u ng=4
xpra2s spra2 alpha2 vdd vdd sg13_lv_pmos w=30.72u l=0.13u ng=4

xpres biasp gp vss rppd w=0.5u l=18.0u ; 18.7 kohm, about 95 ns
xpcap gp in cap_cmim w=54.9u l=54.9u ; 4.5 pF

* driver
* alpha moves strength between the NMOS and PMOS at constant current, because each
* segment is switched together with its share of the replica. About 6% a step. The fixed
* devices sit two steps toward the NMOS, to centre alpha over the corners.
xdn out gn vss vss sg13_lv_nmos w=129.45u l=0.13u ng=30 ; 7.5 times the replica, same fingers; sized with the load for the ss_cold pole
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
* the PMOS what xrg does for the NMOS.
xln out gate vss vss sg13_lv_nmos w=78u l=0.13u ng=12 ; gain 1.27 at mid codes
xrg out gate vss rppd w=1.07u l=0.5u
xlp out lgate vdd vdd sg13_lv_pmos w=156u l=0.13u ng=24 ; twice the NMOS, as vbp's density is half
xlres vbp lgate vss rppd w=0.5u l=46.5u ; 46 kohm, gate R C about 95 ns at tt
xlcap out lcap cap_cmim w=34u l=34u ; 1.73 pF, bottom plate on the gate side to keep it off out
xlser lcap lgate vss rppd w=4u l=0.5u

.ends sawlm_pdbuf
