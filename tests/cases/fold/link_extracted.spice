* link, extracted by Magic
.subckt link a b
X0 mid mid a a sg13_hv_pmos ad=3p pd=20u as=3p ps=20u w=10u l=1.75u pre_layout=0
X1 a mid mid a sg13_hv_pmos ad=4p pd=20u as=4p ps=20u w=10u l=1.75u pre_layout=0
X2 mid mid a a sg13_hv_pmos ad=5p pd=20u as=5p ps=20u w=10u l=1.75u pre_layout=0
X3 b b mid mid sg13_hv_pmos ad=2p pd=10u as=6p ps=30u w=10u l=1.75u pre_layout=0
X4 b b mid mid sg13_hv_pmos ad=2p pd=10u as=6p ps=30u w=10u l=1.75u pre_layout=0
C0 a b 1e-14
.ends link
