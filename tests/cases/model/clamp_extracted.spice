* A clamp as Magic extracts it: one flat core, Mn's body merged with the ground
.subckt esd12_clamp vddd gndd
xdrv_xmp3 gate xdrv_n2 vddd vddd sg13_lv_pmos w=160u l=0.13u ng=16 ad=3e-11 pd=1.6e-4 as=3e-11 ps=1.6e-4
xdrv_xmn3 gate xdrv_n2 gndd gndd sg13_lv_nmos w=100u l=0.13u ng=10 ad=2e-11 pd=1e-4 as=2e-11 ps=1e-4
xarr_xmn1 vddd gate gndd gndd sg13_hv_nmos w=150u l=0.45u ng=15 ad=2.85e-11 pd=1.557e-4 as=2.925e-11 ps=1.608e-4
xarr_xmn2 vddd gate gndd gndd sg13_hv_nmos w=150u l=0.45u ng=15 ad=2.85e-11 pd=1.557e-4 as=2.925e-11 ps=1.608e-4
Cw1 gate gndd 1.2e-13
Rfloat0 net_1 0 1e15
.ends esd12_clamp
