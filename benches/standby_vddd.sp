* standby_vddd: VDDD brought up to {vddd} through 1 ohm, idle clamp current after 20 us
.include ../cells/esd12_clamp.spice
.param vddd=1.2

* supply, ramped slowly enough in 10 us that the clamp stays off
Vsup sup 0 pwl 0 0 10u {vddd}
Rsup sup vddd_pad 1

* VDDD bus and on-chip decoupling
XRBUS vddd_pad vddd Rparasitic R=0.5
XCDEC vddd 0 cap_cmim w=115.5u l=115.5u

* array wiring
XRWA vddd vddd_clamp Rparasitic R=0.04
XRWG gndd_clamp 0 Rparasitic R=0.04
Vclamp vddd_clamp vddd_port 0
XCLAMP vddd_port gndd_clamp esd12_clamp

.tran 10n 40u 0 100n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata standby_vddd.dat v(vddd_pad) i(vclamp)
.endc
.end
