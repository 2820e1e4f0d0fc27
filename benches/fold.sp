* fold: Mn alone from 3 to 6 V and the whole core from 4.5 to 6 V, to find where the drain current folds
.include ../cells/esd_array.spice
.include ../cells/esd_clamp.spice

* Mn alone, body on its spreading resistance only
Vd drain 0 4.5
Vg gate 0 0
XARR drain gate body 0 esd_array

* whole core, the chain holding Mn off at DC
Vdda vdda 0 4.5
XCLAMP vdda 0 esd_clamp

* At -40 C the first operating point fails without a shunt on every node, 6 pA at 6 V.
.option rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* gate in 10 mV steps at each drain voltage
dc Vg 0 1.5 0.01 Vd 3 6 0.1
let vds = v(drain)
let vgs = v(gate)
let id = -i(vd)
wrdata fold_mn.dat vds vgs id

dc Vdda 4.5 6 0.005
let icore = -i(vdda)
wrdata fold_core.dat icore
.endc
.end
