* ramp_vddd: VDDD power-up from 0 to {vddd} in 0.1 ms through 1 ohm
.include ../cells/esd12_clamp.spice
.param vddd=1.32

* supply with its source impedance
Vsup sup 0 pwl 0 0 100u {vddd}
Rsup sup vddd_pad 1

* VDDD bus and on-chip decoupling
XRBUS vddd_pad vddd Rparasitic R=0.5
XCDEC vddd 0 cap_cmim w=115.5u l=115.5u

* array wiring
XRWA vddd vddd_clamp Rparasitic R=0.04
XRWG gndd_clamp 0 Rparasitic R=0.04
Vclamp vddd_clamp vddd_port 0
XCLAMP vddd_port gndd_clamp esd12_clamp

.tran 10n 120u 0 100n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata ramp_vddd.dat v(vddd_pad) i(vclamp)
.endc
.end
