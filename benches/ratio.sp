* ratio: first-stage switching ratio of esd_driver, det swept at a held rail of {vdd}
.include ../cells/esd_driver.spice
.include ../cells/esd_array.spice
.param vdd=3.3

Vdda vdda 0 {vdd}
Vdet det 0 0

* driver with its array as the gate load
XDRV vdda det gate body 0 esd_driver
XARR vdda gate body 0 esd_array

.dc Vdet 0 {vdd} 1m
.control
run
let half = v(vdda)[0] / 2
meas dc det_switch when v(xdrv.n1)=half fall=1
let ratio = det_switch / v(vdda)[0]
print ratio
.endc
.end
