* esd12_driver: three-inverter chain, Mp and the substrate driver Mb of the VDDD clamp
.subckt esd12_driver vddd det gate body gndd

* The chain is thin oxide. Thick-oxide devices have Vtn + |Vtp| of 1.2 to 1.5 V, above the
* whole VDDD range, so on a powered 1.32 V rail an hv trigger starts in weak inversion. A
* thin-oxide gate sees at most the rail, which the clamp holds below the 2.9 V limit.

* inv1
* The source resistor lowers the NMOS only in strong inversion, so the switching point is 0.51
* to 0.64 of VDDD at the corners and falls towards 0.5 at low supply, where the ramp's 24 mV
* detector lag must still read as high.
XMP1 n1 det vddd vddd sg13_lv_pmos w=2u l=0.5u ng=1 $ long L leaks a tenth of a minimum-length PMOS at ff, 125 C
XMN1 n1 det src1 gndd sg13_lv_nmos w=2u l=0.5u ng=1
XRS1 src1 gndd gndd rhigh w=0.5u l=20u b=0 $ about 55 kohm

* inv2
* Turn-off as fast as turn-on, so that a clamp fired with the supply on releases cleanly.
XMP2 n2 n1 vddd vddd sg13_lv_pmos w=20u l=0.13u ng=2
XMN2 n2 n1 gndd gndd sg13_lv_nmos w=30u l=0.13u ng=3 $ skewed, the powered rail peaks about 0.3 V lower than with 10 um (ss_hot)
XMC2 gndd n2 gndd gndd sg13_hv_nmos w=40u l=10u ng=4 $ 1.9 pF, holds n2 low against Mp's gate coupling as an unpowered stress starts
* Miller capacitor and its zero resistor: n1 is the one dominant pole of the regulation loop
XCM n1 nz cap_cmim w=25.8u l=25.8u $ 1 pF
XRZ nz n2 gndd rppd w=1u l=1.5u b=0 $ 455 ohm, keeps the capacitor's right half-plane zero out of the band

* fast trigger
* On a powered chip det sits at the supply. fd follows VDDD through a 20 ns RC, so Mk is off
* in any slow event and in the loop, and pulls n1 up once a fast edge runs ahead of fd.
XMK n1 fd vddd vddd sg13_lv_pmos w=60u l=0.13u ng=6 $ the powered rail peaks near 2.46 V at ss_hot, 2.73 V with 20 um
XRF vddd fd gndd rppd w=1u l=40u b=0 $ 10 kohm
XCF fd gndd cap_cmim w=36.5u l=36.5u $ 2 pF

* inv3
XMP3 gate n2 vddd vddd sg13_lv_pmos w=160u l=0.13u ng=16 $ Mp, 22 pC into Mn's gate in 0.75 ns at a 1.5 V rail, ss, 125 C
XMN3 gate n2 gndd gndd sg13_lv_nmos w=100u l=0.13u ng=10 $ 1.3 times Mp's drive, so the gate falls as fast as it rises
XRPD gate gndd gndd rppd w=1u l=7.5u b=0 $ 2 kohm, holds Mn off where the chain has no gain

* substrate drive
* A 3 um thin-oxide Mb lifted body to 0.72 V with a 300 mA tail, and the body path then gave
* the regulation loop a positive DC gain (loop_vddd at tt, det = 1.32 V).
XMB body n2 vddd vddd sg13_lv_pmos w=1u l=0.5u ng=1 $ Mb
.ends esd12_driver
