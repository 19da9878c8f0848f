* sawlm_supervisor: supply supervisor, ok high while vdd is above a bandgap trip

.subckt sawlm_supervisor ok vdd vss

* supply divider
xrh vdd top vss rppd w=1u l=35.9u ; 9.4 kohm, shorted while ok
xra top x1 vss rppd w=1u l=194.35u ; 50.6 kohm
xrm x1 x2 vss rppd w=1u l=68.2u ; 17.8 kohm
xrb x2 vss vss rppd w=1u l=854.35u ; 222.2 kohm
xsh top okb vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2

* bandgap pair
xq1a c1 x1 tail vss npn13G2 Nx=1 selft=0
xq1b c1 x1 tail vss npn13G2 Nx=1 selft=0
xq1c c1 x1 tail vss npn13G2 Nx=1 selft=0
xq1d c1 x1 tail vss npn13G2 Nx=1 selft=0
xq2a c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2b c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2c c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2d c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2e c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2f c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2g c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2h c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2i c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2j c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2k c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2l c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2m c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2n c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2o c2 x2 e2 vss npn13G2 Nx=10 selft=0
xq2p c2 x2 e2 vss npn13G2 Nx=10 selft=0
xr1 e2 tail vss rppd w=1u l=152.4u ; 39.7 kohm
xre tail vss vss rppd w=1u l=277.4u ; 72.2 kohm

* collector loads
xpa c1 c1 vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xpb c2 c2 vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xpac o c1 vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xpbc nd c2 vdd vdd sg13_lv_pmos w=8u l=4u ng=2
xnd nd nd vss vss sg13_lv_nmos w=4u l=4u
xnc o nd vss vss sg13_lv_nmos w=4u l=4u
xleak o vss vss vss sg13_lv_nmos w=4u l=0.13u
xco o vss cap_cmim w=14.2u l=14.2u

* output
xi1n okb o vss vss sg13_lv_nmos w=0.5u l=0.5u
xi1p okb o vdd vdd sg13_lv_pmos w=4u l=0.13u
xi2n ok okb vss vss sg13_lv_nmos w=4u l=0.13u
xi2p ok okb vdd vdd sg13_lv_pmos w=2u l=0.13u
xcb okb vdd cap_cmim w=8.2u l=8.2u
xck ok vss cap_cmim w=8.2u l=8.2u

.ends sawlm_supervisor
