* hbm_reverse_diode: -2 kV HBM from the VDDD pad to the GNDD pad through the reverse diode alone, unpowered chip
.include ../cells/reverse_diode.spice

* HBM network: 100 pF behind 1500 ohm, -2 kV edge in 10 ns
Vhbm hbm 0 pwl 0 0 10n -2k
Chbm hbm hbm_c 100p
Rhbm hbm_c vddd_pad 1500

* VDDD bus and on-chip decoupling, 20 pF
XRBUS vddd_pad vddd Rparasitic R=0.5
XCDD vddd 0 cap_cmim w=115.5u l=115.5u

* diode wiring, 0.04 ohm a side as in the chip benches
XRWR vddd vddd_diode Rparasitic R=0.04
Vdiode vddd_diode rail 0
XDIODE rail ground reverse_diode
XRWG ground 0 Rparasitic R=0.04

* The stress current has fallen to a tenth of its peak by 400 ns.
.tran 0.1n 400n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata hbm_reverse_diode.dat v(vddd_pad) v(vddd) i(vhbm) i(vdiode)
.endc
.end
