* hbm_vddd_gndd: +2 kV and -2 kV HBM from the VDDD pad to the GNDD pad, every other pad floating, unpowered chip
.include ../cells/esd_clamp.spice
.include ../cells/esd12_clamp.spice

* The latch NMOS of the level shifter stay off during this stress, so a symmetric latch would
* sit with both outputs a threshold below VDDA. Each copy of the +2 kV stress carries 10 fF more
* on one output, which tips its latch the other way, and the post takes the worse of the two.
.subckt stressed_chip tester level=2k extra_out=0 extra_outb=0

* HBM network: 100 pF behind 1500 ohm, 10 ns edge
Vhbm hbm tester pwl 0 0 10n {level}
Chbm hbm hbm_c 100p
Rhbm hbm_c vddd_pad 1500

* GNDD pad, the stress return
Vreturn gndd tester 0

* VDDD bus and on-chip decoupling, clamp and reverse diode with their wiring
XRBUS vddd_pad vddd Rparasitic R=0.5
XCDEC vddd gndd cap_cmim w=115.5u l=115.5u
XRWA vddd vddd_clamp Rparasitic R=0.04
XRWG gndd_clamp gndd Rparasitic R=0.04
Vclamp vddd_clamp vddd_port 0
XCLAMP vddd_port gndd_clamp esd12_clamp
XRWDA vddd vddd_diode Rparasitic R=0.04
XRWDG gndd_diode gndd Rparasitic R=0.04
Vdiode vddd_diode vddd_dport 0
XDIODE vddd_dport gndd_diode reverse_diode

* VDDA domain, floating: bus, decoupling, clamp and reverse diode with their wiring
XRBUSA vdda_pad vdda Rparasitic R=0.5
XCDECA vdda gnda cap_cmim w=182.6u l=182.6u
XRWAA vdda vdda_clamp Rparasitic R=0.04
XRWGA gnda_clamp gnda Rparasitic R=0.04
XCLAMPA vdda_clamp gnda_clamp esd_clamp
XRWDAA vdda vdda_diode Rparasitic R=0.04
XRWDGA gnda_diode gnda Rparasitic R=0.04
XDIODEA vdda_diode gnda_diode reverse_diode

* ground link behind its series budget on each side, GNDA to GNDD
XRLA gnda link_gnda Rparasitic R=0.04
XLINK link_gnda link_gndd ground_link
XRLD link_gndd gndd Rparasitic R=0.04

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

* +2 kV with the extra load on out, then on outb; -2 kV
XOUT 0 stressed_chip extra_out=10f
XOUTB 0 stressed_chip extra_outb=10f
XNEG 0 stressed_chip level=-2k extra_out=10f

.control
save v(xout.vddd_pad) v(xout.vddd) v(xout.gndd) v(xout.vdda) v(xout.gnda) v(xout.in) v(xout.xls.inb)
+ v(xout.out) v(xout.outb) i(v.xout.vclamp) i(v.xout.vhbm) i(v.xout.vdiode)
+ v(xout.xclamp.det) v(xout.xclamp.gate) v(xout.xclamp.body) v(xout.xclamp.xdrv.n1)
+ v(xout.xclamp.xdrv.n2) v(xout.xclamp.xdrv.fd) v(xout.xclamp.xdrv.src1) v(xout.vddd_port) v(xout.gndd_clamp)
+ v(xoutb.vddd_pad) v(xoutb.vddd) v(xoutb.gndd) v(xoutb.vdda) v(xoutb.gnda) v(xoutb.in) v(xoutb.xls.inb)
+ v(xoutb.out) v(xoutb.outb) i(v.xoutb.vclamp) i(v.xoutb.vhbm) i(v.xoutb.vdiode)
+ v(xoutb.xclamp.det) v(xoutb.xclamp.gate) v(xoutb.xclamp.body) v(xoutb.xclamp.xdrv.n1)
+ v(xoutb.xclamp.xdrv.n2) v(xoutb.xclamp.xdrv.fd) v(xoutb.xclamp.xdrv.src1) v(xoutb.vddd_port) v(xoutb.gndd_clamp)
+ v(xneg.vddd_pad) v(xneg.vddd) v(xneg.gndd) v(xneg.vdda) v(xneg.gnda) v(xneg.in) v(xneg.xls.inb)
+ v(xneg.out) v(xneg.outb) i(v.xneg.vclamp) i(v.xneg.vhbm) i(v.xneg.vdiode)
+ v(xneg.xclamp.det) v(xneg.xclamp.gate) v(xneg.xclamp.body) v(xneg.xclamp.xdrv.n1)
+ v(xneg.xclamp.xdrv.n2) v(xneg.xclamp.xdrv.fd) v(xneg.xclamp.xdrv.src1) v(xneg.vddd_port) v(xneg.gndd_clamp)
* Steps are capped at 1 ns, as in hbm_vdda_gndd.
tran 0.1n 2u 0 1n
set wr_singlescale
set wr_vecnames
option numdgt=7
foreach copy xout xoutb xneg
  wrdata hbm_vddd_gndd_{$copy}.dat v({$copy}.vddd_pad) v({$copy}.vddd) v({$copy}.gndd) v({$copy}.vdda)
  + v({$copy}.gnda) v({$copy}.in) v({$copy}.xls.inb) v({$copy}.out) v({$copy}.outb)
  + i(v.{$copy}.vclamp) i(v.{$copy}.vhbm) i(v.{$copy}.vdiode)
  + v({$copy}.xclamp.det) v({$copy}.xclamp.gate) v({$copy}.xclamp.body) v({$copy}.xclamp.xdrv.n1)
  + v({$copy}.xclamp.xdrv.n2) v({$copy}.xclamp.xdrv.fd) v({$copy}.xclamp.xdrv.src1)
  + v({$copy}.vddd_port) v({$copy}.gndd_clamp)
end
.endc

.end
