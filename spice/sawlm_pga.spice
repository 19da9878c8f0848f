* sawlm_pga: 4-bit inverter output driver

* one unit of 15
* The NMOS gate sits on in, so it runs at the density of PDBUF's load NMOS. The PMOS gate is
* coupled from in and biased from vbp. The PMOS carries about 1.6 times the NMOS current, and
* CMFB sources that much less of the VCSEL's mean current. Its extra gm at the top levels
* pre-distorts against the VCSEL's compression, which the alpha and beta codes then only trim.
.subckt sawlm_pga_unit in out gate on on_n vdd vss
xn out in sn vss sg13_lv_nmos w=6u l=0.13u ng=2 ; 6.7 mApp at ss_hot with 270 mVpp at in
xp out gate sp vdd sg13_lv_pmos w=20u l=0.13u ng=5
xsn sn on vss vss sg13_lv_nmos w=15u l=0.13u ng=5 ; 2.5x the unit, about 15% gm loss
xsp sp on_n vdd vdd sg13_lv_pmos w=50u l=0.13u ng=10
.ends sawlm_pga_unit

.subckt sawlm_pga in out pga3 pga2 pga1 pga0 vbn vbp vdd vss

* code bit complements
xbn0 pga0_n pga0 vss vss sg13_lv_nmos w=0.5u l=0.13u ; static, minimum size
xbp0 pga0_n pga0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn1 pga1_n pga1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp1 pga1_n pga1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn2 pga2_n pga2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp2 pga2_n pga2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn3 pga3_n pga3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xbp3 pga3_n pga3 vdd vdd sg13_lv_pmos w=1u l=0.13u

* PMOS gate coupling, one capacitor and one resistor for each code bit
* The bottom plates sit on the gates, which keeps their substrate capacitance off in. Each
* gate's R C, with the gate and wiring counted, is about 50 ns at tt and 60 ns with wcs
* passives. The long resistors of the low bits load their gates with their own body
* capacitance, so bits 0 and 1 get more than their share of capacitor, which keeps every
* gate at 0.90 to 0.92 of the swing at in over the corners.
xc0 in gate0 cap_cmim w=17.7u l=17.7u ; 0.47 pF
xr0 vbp gate0 vss rppd w=0.5u l=190u ; 97 kohm
xc1 in gate1 cap_cmim w=20.49u l=20.49u ; 0.63 pF
xr1 vbp gate1 vss rppd w=0.5u l=142u ; 73 kohm
xc2 in gate2 cap_cmim w=26.08u l=26.08u ; 1.02 pF
xr2 vbp gate2 vss rppd w=0.5u l=88u ; 45 kohm
xc3 in gate3 cap_cmim w=34.83u l=34.83u ; 1.82 pF
xr3 vbp gate3 vss rppd w=0.5u l=49u ; 25 kohm

* clamp of out below vss, in the dummy's place of the array
* At power-up the cathode supply pulls out below vss through the VCSEL before anything else
* runs. These two NMOS, the dummy's own, clamp it with their drain junctions and as MOS.
xclampn out vss vss vss sg13_lv_nmos w=6u l=0.13u ng=2
xclamps out vss vss vss sg13_lv_nmos w=15u l=0.13u ng=5

* bit 0
xu0 in out gate0 pga0 pga0_n vdd vss sawlm_pga_unit

* bit 1
xu1 in out gate1 pga1 pga1_n vdd vss sawlm_pga_unit
xu2 in out gate1 pga1 pga1_n vdd vss sawlm_pga_unit

* bit 2
xu3 in out gate2 pga2 pga2_n vdd vss sawlm_pga_unit
xu4 in out gate2 pga2 pga2_n vdd vss sawlm_pga_unit
xu5 in out gate2 pga2 pga2_n vdd vss sawlm_pga_unit
xu6 in out gate2 pga2 pga2_n vdd vss sawlm_pga_unit

* bit 3
xu7 in out gate3 pga3 pga3_n vdd vss sawlm_pga_unit
xu8 in out gate3 pga3 pga3_n vdd vss sawlm_pga_unit
xu9 in out gate3 pga3 pga3_n vdd vss sawlm_pga_unit
xu10 in out gate3 pga3 pga3_n vdd vss sawlm_pga_unit
xu11 in out gate3 pga3 pga3_n vdd vss sawlm_pga_unit
xu12 in out gate3 pga3 pga3_n vdd vss sawlm_pga_unit
xu13 in out gate3 pga3 pga3_n vdd vss sawlm_pga_unit
xu14 in out gate3 pga3 pga3_n vdd vss sawlm_pga_unit

.ends sawlm_pga
