* lv_core, extracted by Magic
.subckt lv_core vddd gndd
C0 out gndd 5e-15
X0 out in vddd vddd sg13_lv_pmos ad=1p pd=6u as=2p ps=12u w=10u l=0.13u
X1 vddd in out vddd sg13_lv_pmos ad=2p pd=12u as=1p ps=6u w=10u l=0.13u
X2 out in gndd gndd sg13_lv_nmos ad=1p pd=6u as=1p ps=6u w=10u l=0.13u
X3 gndd out gndd gndd sg13_hv_nmos ad=2p pd=12u as=2p ps=12u w=10u l=10u
X4 gndd out gndd gndd sg13_hv_nmos ad=2p pd=12u as=2p ps=12u w=10u l=10u
.ends lv_core
