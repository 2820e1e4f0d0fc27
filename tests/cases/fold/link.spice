* fold case: diode-connected PMOS written with the kit's multiplier, each well tied by ntap1
.subckt link a b
XA1 mid mid a well1 sg13_hv_pmos w=10u l=1.75u ng=1 m=3
XT1 well1 a ntap1 R=0.02
XA2 b b mid well2 sg13_hv_pmos w=10u l=1.75u ng=1 m=2
XT2 well2 mid ntap1 R=0.02
.ends link
