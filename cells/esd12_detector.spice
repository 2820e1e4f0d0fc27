* esd12_detector: RC transient detector of the VDDD clamp
.subckt esd12_detector vddd det gndd

* R, 150 kohm: RC 1.5 us with C, 1.2 to 1.85 us at the passive corners, the same as on VDDA.
* The 0.1 ms ramp to 1.32 V lags det by 24 mV at most. Four straight segments, so that LVS and
* simulation see the length that will be drawn.
XR1A vddd r1 gndd rppd w=0.5u l=73u b=0
XR1B r1 r2 gndd rppd w=0.5u l=73u b=0
XR1C r2 r3 gndd rppd w=0.5u l=73u b=0
XR1D r3 det gndd rppd w=0.5u l=73u b=0

* C, 10 pF as two MIMs, since the kit allows at most 5625 um2 in one
XC1A det gndd cap_cmim w=81.6u l=40.8u
XC1B det gndd cap_cmim w=81.6u l=40.8u
.ends esd12_detector
