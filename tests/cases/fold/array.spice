* fold case: the array, two instances of three fingers
.subckt arr d g b s
XM1 d g s b sg13_hv_nmos w=30u l=0.45u ng=3
XM2 d g s b sg13_hv_nmos w=30u l=0.45u ng=3
.ends arr
