* hbm_vdda_gndd: +2 kV HBM from the VDDA pad to the GNDD pad, every other pad floating, unpowered chip
.include ../cells/esd_clamp.spice

* The latch NMOS stay off during this stress, so a symmetric latch would sit with both
* outputs a threshold below VDDA. Each copy of the chip carries 10 fF more on one output,
* which tips its latch the other way, and the post takes the worse of the two.
* The stress matrix (python3 -m mirail.matrix) runs this chip with its stress moved between pads.
.subckt stressed_chip tester extra_out=0 extra_outb=0

* HBM network: 100 pF behind 1500 ohm, 2 kV edge in 10 ns
Vhbm hbm tester pwl 0 0 10n 2k
Chbm hbm hbm_c 100p
Rhbm hbm_c vdda_pad 1500

* stress return
Vreturn gndd tester 0

* VDDA bus and on-chip decoupling
XRBUS vdda_pad vdda Rparasitic R=0.5
XCDEC vdda gnda cap_cmim w=182.6u l=182.6u

* VDDA clamp and its reverse diode, each behind its array wiring
XRWA vdda vdda_clamp Rparasitic R=0.04
Vclamp vdda_clamp vdda_port 0
XCLAMP vdda_port gnda_clamp esd_clamp
XRWG gnda_clamp gnda Rparasitic R=0.04
XRDA vdda vdda_diode Rparasitic R=0.04
Vdiode vdda_diode vdda_diode_port 0
XDIODE vdda_diode_port gnda_diode reverse_diode
XRDG gnda_diode gnda Rparasitic R=0.04

* ground link behind its series budget on each side, current counted from GNDA to GNDD
Vlink gnda gnda_link 0
XRLA gnda_link link_gnda Rparasitic R=0.04
XLINK link_gnda link_gndd ground_link
XRLD link_gndd gndd Rparasitic R=0.04

* VDDD bus and on-chip decoupling, 20 pF
XRBUSD vddd_pad vddd Rparasitic R=0.5
XCDD vddd gndd cap_cmim w=115.5u l=115.5u

* VDDD clamp and its reverse diode, each behind its array wiring
XRWD vddd vddd_clamp Rparasitic R=0.04
Vclamp12 vddd_clamp vddd_port 0
XCLAMP12 vddd_port gndd_clamp esd12_clamp
XRWE gndd_clamp gndd Rparasitic R=0.04
XRDD vddd vddd_diode Rparasitic R=0.04
Vdiode12 vddd_diode vddd_diode_port 0
XDIODE12 vddd_diode_port gndd_diode reverse_diode
XRDE gndd_diode gndd Rparasitic R=0.04

* level shifter, input held low by its driver's output resistance
Rin in gndd 10k
XLS vddd gndd vdda gnda in out outb level_shifter

* next stage on each output, an hv inverter and its wire
XMNO next_out out gnda gnda sg13_hv_nmos w=2u l=0.45u ng=1
XMPO next_out out vdda vdda sg13_hv_pmos w=5u l=0.4u ng=1
XCO out gnda cparasitic c={20f + extra_out}
XMNB next_outb outb gnda gnda sg13_hv_nmos w=2u l=0.45u ng=1
XMPB next_outb outb vdda vdda sg13_hv_pmos w=5u l=0.4u ng=1
XCB outb gnda cparasitic c={20f + extra_outb}
.ends stressed_chip

* one copy with the extra load on out, one with it on outb
XOUT 0 stressed_chip extra_out=10f
XOUTB 0 stressed_chip extra_outb=10f

.control
save v(xout.vdda_pad) v(xout.vdda) v(xout.gnda) v(xout.gndd) v(xout.vddd)
+ v(xout.in) v(xout.xls.inb) v(xout.out) v(xout.outb) i(v.xout.vclamp)
+ v(xoutb.vdda_pad) v(xoutb.vdda) v(xoutb.gnda) v(xoutb.gndd) v(xoutb.vddd)
+ v(xoutb.in) v(xoutb.xls.inb) v(xoutb.out) v(xoutb.outb) i(v.xoutb.vclamp)
* Steps are capped at 1 ns. That reads the oxide voltage at most 5 mV above 0.1 ns steps,
* in a fifth of the time.
tran 0.1n 2u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata hbm_vdda_gndd_out.dat v(xout.vdda_pad) v(xout.vdda) v(xout.gnda) v(xout.gndd) v(xout.vddd)
+ v(xout.in) v(xout.xls.inb) v(xout.out) v(xout.outb) i(v.xout.vclamp)
wrdata hbm_vdda_gndd_outb.dat v(xoutb.vdda_pad) v(xoutb.vdda) v(xoutb.gnda) v(xoutb.gndd) v(xoutb.vddd)
+ v(xoutb.in) v(xoutb.xls.inb) v(xoutb.out) v(xoutb.outb) i(v.xoutb.vclamp)
.endc

.end
