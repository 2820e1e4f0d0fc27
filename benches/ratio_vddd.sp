* ratio_vddd: first-stage switching ratio of esd12_driver, det swept at a held rail of {vddd}
.include ../cells/esd12_driver.spice
.include ../cells/esd12_array.spice
.param vddd=1.2

Vddd vddd 0 {vddd}
Vdet det 0 0

* driver with its array as the gate load
XDRV vddd det gate body 0 esd12_driver
XARR vddd gate body 0 esd12_array

.dc Vdet 0 {vddd} 1m
.control
run
let half = v(vddd)[0] / 2
meas dc det_switch when v(xdrv.n1)=half fall=1
let ratio = det_switch / v(vddd)[0]
print ratio
.endc
.end
