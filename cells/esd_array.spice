* esd_array: multi-finger clamp transistor Mn with its local p-tap
.subckt esd_array vdda gate body gnda

* Mn
* 4800 um at L = 0.45 um drops 2.56 V at 1.29 A with its gate at the drain at ss, 125 C,
* and leaks 0.55 uA at ff, 125 C. Fingers are 10 um, the widest the hv card covers. The card
* scales its internal bulk resistance as ng/w an instance, and one instance of 240 fingers
* folded near 4.5 V through that resistance, so Mn is 32 instances of 15 fingers, which keeps
* the bulk lift of the earlier 16 instances of 15 fingers of 20 um.
XMN1 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN2 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN3 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN4 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN5 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN6 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN7 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN8 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN9 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN10 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN11 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN12 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN13 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN14 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN15 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN16 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN17 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN18 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN19 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN20 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN21 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN22 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN23 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN24 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN25 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN26 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN27 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN28 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN29 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN30 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN31 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15
XMN32 vdda gate gnda body sg13_hv_nmos w=150u l=0.45u ng=15

* body
* Spreading resistance from the seven drawn body stripes (0.6 um by 50.8 um at a 12 um pitch
* between the rows) to the GNDA guard ring (1 um wide, 4.5 um beyond the stripes' ends and
* 14.3 um beyond the outer stripes), 50 ohm cm. We solved the half-space by surface panels
* (0.25 by 0.2 um on the stripes, 0.5 by 0.5 um on the ring, both equipotential, zero net
* current); it gives 4.37 kohm, and 4.40 kohm with panels twice as coarse. The stripes shadow
* each other, so they act as about two stripes, not seven. The inner n-well ring between the
* stripes and the guard ring is shallow and is left out. LVS reads ptap1 as a wire and Magic
* joins body to GNDA through the substrate, so the extracted core has no body lift.
XRSUB body gnda ptap1 R=4370
.ends esd_array
