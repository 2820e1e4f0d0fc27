* esd_detector: RC transient detector of the VDDA clamp
.subckt esd_detector vdda det gnda

* R, 150 kohm: RC 1.5 us with C, 1.2 to 1.85 us at the passive corners
* Drawn as four straight 73 um segments in series (292 um in all), written here the same way
* so that LVS and simulation see the drawn length. A bent rppd reports extra length.
XR1A vdda r1 gnda rppd w=0.5u l=73u b=0
XR1B r1 r2 gnda rppd w=0.5u l=73u b=0
XR1C r2 r3 gnda rppd w=0.5u l=73u b=0
XR1D r3 det gnda rppd w=0.5u l=73u b=0

* C, 10 pF as two MIMs, since the kit allows at most 5625 um2 in one
XC1A det gnda cap_cmim w=81.6u l=40.8u
XC1B det gnda cap_cmim w=81.6u l=40.8u
.ends esd_detector
