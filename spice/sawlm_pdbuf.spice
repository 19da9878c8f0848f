* sawlm_pdbuf: pre-distorting gm/gm buffer

.subckt sawlm_pdbuf in out alpha2 alpha1 alpha0 beta2 beta1 beta0 vbn vbp vdd vss

* beta bit complements
xbn0 beta0_n beta0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; static, minimum size
xbp0 beta0_n beta0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn1 beta1_n beta1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp1 beta1_n beta1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn2 beta2_n beta2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp2 beta2_n beta2 vdd vdd sg13_lv_pmos w=1u l=0.13u

* bias reference
* The mirror masters take a 25:75 blend of a trip-point current and a resistor current.
* The driver overdrive then follows the natural overdrive of the self-biased stages only part
* of the way (0.43 to 0.68 of it at beta 4 over the corners), and beta covers the rest.
xtripn trip trip vss vss sg13_lv_nmos w=6u l=0.13u ng=2 ; trip-point replica, ratio 2 as the loads
xtripp trip trip vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4
xcopyn pm trip vss vss sg13_lv_nmos w=2.5u l=0.13u ; 53 uA of the 220 uA master current at tt
xcopyp ref trip vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xmixn pm vss vss rppd w=3u l=38.4u ; 3.3 kohm, the other 166 uA
xmixp vdd ref vss rppd w=3u l=38.4u
xmpd pm pm vdd vdd sg13_lv_pmos w=60u l=1u ng=12 ; L = 1 um for mirror accuracy and matching
xmref ref ref vss vss sg13_lv_nmos w=24u l=1u ng=12

* NMOS gate bias
* The legs feed a scaled replica of the driver NMOS, so the driver runs at the replica's
* current density. Code 4 carries the current that the modulation needs at ss_hot. The slow
* corners want about 60% of it, so code 0 starts at 39% and each step adds 15%.
xnbase biasn pm vdd vdd sg13_lv_pmos w=20.2u l=1u ng=4 ; 140 uA in the replica at mid codes, tt
xnb0 biasn pm snb0 vdd sg13_lv_pmos w=8u l=1u
xnb0s snb0 beta0_n vdd vdd sg13_lv_pmos w=7.2u l=0.13u ; switch drop a few mV
xnb1 biasn pm snb1 vdd sg13_lv_pmos w=16u l=1u ng=2
xnb1s snb1 beta1_n vdd vdd sg13_lv_pmos w=14.4u l=0.13u ng=2
xnb2 biasn pm snb2 vdd sg13_lv_pmos w=32u l=1u ng=4
xnb2s snb2 beta2_n vdd vdd sg13_lv_pmos w=28.8u l=0.13u ng=4

xnrep biasn biasn vss vss sg13_lv_nmos w=17.26u l=0.13u ng=4 ; driver over 5, same fingers
* The NMOS legs' narrow fingers carry 50 to 78% of the driver's current density over the
* corners, so an NMOS segment also raises the NMOS current by a few percent.
xnra0 biasn biasn snra0 vss sg13_lv_nmos w=1.28u l=0.13u ; alpha segments over 5
xnra0s snra0 alpha0 vss vss sg13_lv_nmos w=3.84u l=0.13u
xnra1 biasn biasn snra1 vss sg13_lv_nmos w=2.56u l=0.13u ng=2
xnra1s snra1 alpha1 vss vss sg13_lv_nmos w=7.68u l=0.13u ng=2
xnra2 biasn biasn snra2 vss sg13_lv_nmos w=5.12u l=0.13u ng=4
xnra2s snra2 alpha2 vss vss sg13_lv_nmos w=15.36u l=0.13u ng=4

xnres biasn gn vss rppd w=0.5u l=81.5u ; 41 kohm, gate R C about 100 ns at tt
xncap gn in cap_cmim w=38u l=38u ; 2.17 pF, 8 times the gate at ff_cold and alpha 7, bottom plate on in

* PMOS gate bias
xpbase biasp ref vss vss sg13_lv_nmos w=7.39u l=1u ng=4 ; same current as the NMOS side
xpb0 biasp ref spb0 vss sg13_lv_nmos w=2.93u l=1u
xpb0s spb0 beta0 vss vss sg13_lv_nmos w=2.93u l=0.13u
xpb1 biasp ref spb1 vss sg13_lv_nmos w=5.86u l=1u ng=2
xpb1s spb1 beta1 vss vss sg13_lv_nmos w=5.86u l=0.13u ng=2
xpb2 biasp ref spb2 vss sg13_lv_nmos w=11.72u l=1u ng=4
xpb2s spb2 beta2 vss vss sg13_lv_nmos w=11.72u l=0.13u ng=4

xprep biasp biasp vdd vdd sg13_lv_pmos w=28.28u l=0.13u ng=5 ; driver over 5, same fingers
xpra0 biasp biasp spra0 vdd sg13_lv_pmos w=2.56u l=0.13u ; alpha segments over 5
xpra0s spra0 alpha0 vdd vdd sg13_lv_pmos w=7.68u l=0.13u
xpra1 biasp biasp spra1 vdd sg13_lv_pmos w=5.12u l=0.13u ng=2
xpra1s spra1 alpha1 vdd vdd sg13_lv_pmos w=15.36u l=0.13u ng=2
xpra2 biasp biasp spra2 vdd sg13_lv_pmos w=10.24u l=0.13u ng=4
xpra2s spra2 alpha2 vdd vdd sg13_lv_pmos w=30.72u l=0.13u ng=4

xpres biasp gp vss rppd w=0.5u l=54u ; 28 kohm
xpcap gp in cap_cmim w=44.8u l=44.8u ; 3 pF

* driver
* alpha moves strength between the NMOS and PMOS at constant current, because each
* segment is switched together with its share of the replica. About 6% a step. The fixed
* devices sit two steps toward the NMOS, to centre alpha over the corners.
xdn out gn vss vss sg13_lv_nmos w=86.3u l=0.13u ng=20 ; overdrive 0.45 of the natural one at mid codes, tt
xdna0 out gn sdna0 vss sg13_lv_nmos w=6.4u l=0.13u ; 0.75% of the outer spacing on each inner level a step
xdna0s sdna0 alpha0 vss vss sg13_lv_nmos w=19.2u l=0.13u ng=4 ; switches 3x their segment
xdna1 out gn sdna1 vss sg13_lv_nmos w=12.8u l=0.13u ng=2
xdna1s sdna1 alpha1 vss vss sg13_lv_nmos w=38.4u l=0.13u ng=8
xdna2 out gn sdna2 vss sg13_lv_nmos w=25.6u l=0.13u ng=4
xdna2s sdna2 alpha2 vss vss sg13_lv_nmos w=76.8u l=0.13u ng=16

* The PMOS segments are on for a low bit.
xdp out gp vdd vdd sg13_lv_pmos w=141.4u l=0.13u ng=25
xdpa0 out gp sdpa0 vdd sg13_lv_pmos w=12.8u l=0.13u ng=2
xdpa0s sdpa0 alpha0 vdd vdd sg13_lv_pmos w=38.4u l=0.13u ng=8
xdpa1 out gp sdpa1 vdd sg13_lv_pmos w=25.6u l=0.13u ng=4
xdpa1s sdpa1 alpha1 vdd vdd sg13_lv_pmos w=76.8u l=0.13u ng=16
xdpa2 out gp sdpa2 vdd sg13_lv_pmos w=51.2u l=0.13u ng=8
xdpa2s sdpa2 alpha2 vdd vdd sg13_lv_pmos w=153.6u l=0.13u ng=32

* load, its gate fed through a resistor
xln out gate vss vss sg13_lv_nmos w=65u l=0.13u ng=10 ; wider than SIGBUF's, for the PGA's input capacitance
xlp out gate vdd vdd sg13_lv_pmos w=130u l=0.13u ng=20
xrg out gate vss rppd w=1.07u l=0.5u ; about 190 ohm, 2 dB of peaking at ff_cold; the kit's shortest rppd

.ends sawlm_pdbuf
