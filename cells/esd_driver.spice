* esd_driver: three-inverter chain, Mp and the substrate driver Mb
.subckt esd_driver vdda det gate body gnda

* inv1
* The source resistor limits the NMOS in strong inversion only. The switching point is
* 0.70 to 0.81 VDDA over the corners at 3.0 to 3.6 V and falls towards 0.5 VDDA below 1 V,
* where the 66 mV detector lag of a power-up ramp must still read as high.
XMP1 n1 det vdda vdda sg13_hv_pmos w=4u l=0.4u ng=1 $ sets the ratio against XRS1
XMN1 n1 det src1 gnda sg13_hv_nmos w=4u l=0.45u ng=1 $ strong in weak inversion, so low supplies read det as high
XRS1 src1 gnda gnda rhigh w=0.5u l=60u b=0 $ about 160 kohm, the most margin inside 0.7 to 0.8

* inv2
* A clamp fired with the supply on chatters while it releases. The turn-off must be as fast
* as the turn-on, otherwise the average rail sinks to det and the release never comes.
XMP2 n2 n1 vdda vdda sg13_hv_pmos w=40u l=0.4u ng=4 $ charges n2 and its hold capacitor in about 2 ns
XMN2 n2 n1 gnda gnda sg13_hv_nmos w=20u l=0.45u ng=2 $ holds n2 low against the coupling of Mp at turn-on
XMC2 gnda n2 gnda gnda sg13_hv_nmos w=40u l=10u ng=4 $ 1.9 pF hold capacitor, Mp's gate couples n2 up only 0.3 VDDA
* The Miller capacitor makes n1 the one dominant pole of the regulation loop that forms once
* det has charged part way. The resistor in series moves the capacitor's right half-plane zero
* out of the loop's band; without it the margin falls to 32 deg at ss_hot, 30 mA and det = 1.6 V.
XCM n1 nz cap_cmim w=25.8u l=25.8u $ 1 pF, the loop's dominant pole
XRZ nz n2 gnda rppd w=1u l=1.5u b=0 $ 455 ohm: worst margin over det 49 deg at the four corners, 32 deg without it

* fast trigger
* On a powered chip det sits at the supply, so inv1 wakes only once VDDA passes det by a PMOS
* threshold and then slews n1 against the Miller capacitor. fd follows VDDA through a 20 ns RC,
* so Mk is off in any slow event and in the loop, and pulls n1 to the rail on a fast edge.
XMK n1 fd vdda vdda sg13_hv_pmos w=160u l=0.4u ng=16 $ Mk, n1 passes inv2 0.4 ns after Mk wakes; wider leaks into the ramp at ff_hot
XRF vdda fd gnda rppd w=1u l=40u b=0 $ 10 kohm
XCF fd gnda cap_cmim w=36.5u l=36.5u $ 2 pF, lags a 1 V/ns edge by 1 V and the 0.1 ms ramp by 0.7 mV

* inv3
XMP3 gate n2 vdda vdda sg13_hv_pmos w=410u l=0.4u ng=41 $ Mp, 18 pC into the gate of Mn in 1.1 ns at ss, 125 C
XMN3 gate n2 gnda gnda sg13_hv_nmos w=210u l=0.45u ng=21 $ 1.3 times Mp's drive, so the gate falls as fast as it rises
XRPD gate gnda gnda rppd w=1u l=7.5u b=0 $ 2 kohm, holds Mn off below 0.4 V of VDDA, where the chain has no gain

* substrate drive
XMB body n2 vdda vdda sg13_hv_pmos w=3u l=0.4u ng=1 $ Mb, lifts body to 0.77 V at the current peak (tt) through the array's 4.37 kohm
.ends esd_driver
