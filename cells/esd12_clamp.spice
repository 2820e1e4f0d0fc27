* esd12_clamp: RC-triggered, substrate-triggered VDDD-to-GNDD clamp
.include esd12_detector.spice
.include esd12_driver.spice
.include esd12_array.spice
.subckt esd12_clamp vddd gndd
XDET vddd det gndd esd12_detector
XDRV vddd det gate body gndd esd12_driver
XARR vddd gate body gndd esd12_array
.ends esd12_clamp
