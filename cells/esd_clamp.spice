* esd_clamp: RC-triggered, substrate-triggered VDDA-to-GNDA clamp
.include esd_detector.spice
.include esd_driver.spice
.include esd_array.spice
.subckt esd_clamp vdda gnda
XDET vdda det gnda esd_detector
XDRV vdda det gate body gnda esd_driver
XARR vdda gate body gnda esd_array
.ends esd_clamp
