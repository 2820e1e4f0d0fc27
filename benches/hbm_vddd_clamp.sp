* hbm_vddd_clamp: +2 kV HBM from the VDDD pad to the GNDD pad, the VDDD clamp core alone, unpowered
.include ../cells/esd12_clamp.spice

* HBM network: 100 pF behind 1500 ohm, 2 kV edge in 10 ns
Vhbm hbm 0 pwl 0 0 10n 2k
Chbm hbm hbm_c 100p
Rhbm hbm_c vddd_pad 1500

* VDDD bus and on-chip decoupling, 20 pF
XRBUS vddd_pad vddd Rparasitic R=0.5
XCDEC vddd 0 cap_cmim w=115.5u l=115.5u

* array wiring, sized at 0.04 ohm a net
XRWA vddd vddd_clamp Rparasitic R=0.04
XRWG gndd_clamp 0 Rparasitic R=0.04
Vclamp vddd_clamp vddd_port 0
XCLAMP vddd_port gndd_clamp esd12_clamp

.tran 0.1n 2u
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata hbm_vddd_clamp.dat v(vddd_pad) v(vddd) i(vhbm) i(vclamp) v(vddd_port) v(gndd_clamp)
.endc
.end
