* fold case: a two-level schematic with a substrate tie
.include array.spice
.subckt top vdda gnda
XA vdda gate body gnda arr
XP gate in vdda vdda sg13_hv_pmos w=20u l=0.4u ng=2
XT body gnda ptap1 R=100
.ends top
