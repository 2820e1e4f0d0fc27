* A clamp as the schematic has it: Mn's body on its own node behind the p-tap
.subckt small_array rail gate body ground
XMN1 rail gate ground body sg13_hv_nmos w=150u l=0.45u ng=15
XMN2 rail gate ground body sg13_hv_nmos w=150u l=0.45u ng=15
XRSUB body ground ptap1 R=2900
.ends small_array
.subckt small_driver rail det gate body ground
XMP3 gate det rail rail sg13_lv_pmos w=160u l=0.13u ng=16
XMN3 gate det ground ground sg13_lv_nmos w=100u l=0.13u ng=10
XMB body det rail rail sg13_lv_pmos w=1u l=0.5u ng=1
.ends small_driver
.subckt esd12_clamp vddd gndd
XDRV vddd det gate body gndd small_driver
XARR vddd gate body gndd small_array
.ends esd12_clamp
