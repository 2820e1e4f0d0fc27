* top, extracted by Magic
.subckt top vdda gnda
C0 gate gnda 2e-15
C1 vdda gnda 1.5e-13
X0 vdda gate gnda gnda sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=10u l=0.45u pre_layout=0
X1 gnda gate vdda gnda sg13_hv_nmos ad=1p pd=5u as=2p ps=10u w=10u l=0.45u pre_layout=0
X2 vdda gate gnda gnda sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=10u l=0.45u pre_layout=0
X3 gnda gate vdda gnda sg13_hv_nmos ad=1p pd=5u as=2p ps=10u w=10u l=0.45u pre_layout=0
X4 vdda gate gnda gnda sg13_hv_nmos ad=2p pd=10u as=1p ps=5u w=10u l=0.45u pre_layout=0
X5 gnda gate vdda gnda sg13_hv_nmos ad=1p pd=5u as=2p ps=10u w=10u l=0.45u pre_layout=0
X6 gate in vdda vdda sg13_hv_pmos ad=3p pd=12u as=4p ps=16u w=10u l=0.4u pre_layout=0
X7 vdda in gate vdda sg13_hv_pmos ad=4p pd=16u as=3p ps=12u w=10u
+ l=0.4u pre_layout=0
.ends top
