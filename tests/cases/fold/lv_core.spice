* fold case: a thin-oxide inverter beside a thick-oxide capacitor on its output
.subckt lv_core vddd gndd
XP out in vddd vddd sg13_lv_pmos w=20u l=0.13u ng=2
XN out in gndd gndd sg13_lv_nmos w=10u l=0.13u ng=1
XC gndd out gndd gndd sg13_hv_nmos w=20u l=10u ng=2
.ends lv_core
