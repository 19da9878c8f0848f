* sawlm_pga: 4-bit inverter output driver

* one unit of 15
* The PMOS is 40% wider than a balanced unit. Its extra gm at the top levels pre-distorts
* against the VCSEL's compression, which the alpha and beta codes then only trim.
.subckt sawlm_pga_unit in out on on_n vdd vss
xn out in sn vss sg13_lv_nmos w=7u l=0.13u ng=2 ; code 15 gives 5.9 mApp at ss_hot
xp out in sp vdd sg13_lv_pmos w=20u l=0.13u ng=5
xsn sn on vss vss sg13_lv_nmos w=17.5u l=0.13u ng=5 ; 2.5x the unit, about 15% gm loss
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

* bit 0
xu0 in out pga0 pga0_n vdd vss sawlm_pga_unit

* bit 1
xu1 in out pga1 pga1_n vdd vss sawlm_pga_unit
xu2 in out pga1 pga1_n vdd vss sawlm_pga_unit

* bit 2
xu3 in out pga2 pga2_n vdd vss sawlm_pga_unit
xu4 in out pga2 pga2_n vdd vss sawlm_pga_unit
xu5 in out pga2 pga2_n vdd vss sawlm_pga_unit
xu6 in out pga2 pga2_n vdd vss sawlm_pga_unit

* bit 3
xu7 in out pga3 pga3_n vdd vss sawlm_pga_unit
xu8 in out pga3 pga3_n vdd vss sawlm_pga_unit
xu9 in out pga3 pga3_n vdd vss sawlm_pga_unit
xu10 in out pga3 pga3_n vdd vss sawlm_pga_unit
xu11 in out pga3 pga3_n vdd vss sawlm_pga_unit
xu12 in out pga3 pga3_n vdd vss sawlm_pga_unit
xu13 in out pga3 pga3_n vdd vss sawlm_pga_unit
xu14 in out pga3 pga3_n vdd vss sawlm_pga_unit

.ends sawlm_pga
