* esd12_array: multi-finger clamp transistor Mn of the VDDD clamp with its local p-tap
.subckt esd12_array vddd gate body gndd

* Mn
* 7200 um at L = 0.45 um drops 2.11 V at 1.29 A with its gate at the drain at ss, 125 C, so
* the rail stays near 2.2 V with the wiring, and leaks 0.39 uA at 1.32 V, ff, 125 C. Thick
* oxide, since a thin-oxide Mn of the same drive leaks about 20 uA there. Instances of 15
* fingers of 10 um, as on VDDA, keep the card's bulk lift an instance.
XMN1 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN2 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN3 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN4 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN5 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN6 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN7 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN8 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN9 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN10 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN11 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN12 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN13 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN14 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN15 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN16 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN17 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN18 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN19 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN20 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN21 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN22 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN23 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN24 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN25 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN26 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN27 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN28 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN29 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN30 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN31 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN32 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN33 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN34 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN35 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN36 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN37 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN38 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN39 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN40 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN41 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN42 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN43 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN44 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN45 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN46 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN47 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15
XMN48 vddd gate gndd body sg13_hv_nmos w=150u l=0.45u ng=15

* body
* The array is 8 rows of 6 instances with body stripes between the rows, the VDDA array's
* 8 rows of 4 made longer. Its 4.37 kohm panel solution from the stripes to the guard ring,
* scaled by the stripe length (76.2 um against 50.8 um), gives 2.9 kohm.
XRSUB body gndd ptap1 R=2900
.ends esd12_array
