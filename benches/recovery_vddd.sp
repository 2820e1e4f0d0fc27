* recovery_vddd: VDDD switched on to {vddd}, then a +2 kV HBM stress at 15 us, on a stiff and on an inductive supply
.include ../cells/esd12_clamp.spice
.param vdd=3.3 vddd=1.32

* one chip: VDDD bus and decoupling, clamp and reverse diode with their wiring, and the level
* shifter on a powered VDDA, its input held low by its driver
.subckt chip vddd_pad vdda_pad
XRBUS vddd_pad vddd Rparasitic R=0.5
XCDEC vddd 0 cap_cmim w=115.5u l=115.5u
XRWA vddd vddd_clamp Rparasitic R=0.04
XRWG gndd_clamp 0 Rparasitic R=0.04
Vclamp vddd_clamp vddd_port 0
XCLAMP vddd_port gndd_clamp esd12_clamp
XRWDA vddd vddd_diode Rparasitic R=0.04
XRWDG gndd_diode 0 Rparasitic R=0.04
XDIODE vddd_diode gndd_diode reverse_diode
XRBUSA vdda_pad vdda Rparasitic R=0.5
XCDECA vdda 0 cap_cmim w=182.6u l=182.6u
Rin in 0 10k
XLS vddd 0 vdda 0 in out outb level_shifter
XCO out 0 cparasitic c=20f
XCB outb 0 cparasitic c=20f
.ends chip

* supplies switched on in 10 ns, the same edges for both copies
Vsup sup 0 pwl 0 0 10n {vddd}
Vsupa supa 0 pwl 0 0 10n {vdd}

* stiff copy: the source behind 1 ohm
Rstiff sup stiff_pad 1
Rstiffa supa stiff_vdda 1
Vhbms hbms 0 pwl 0 0 15u 0 15.01u 2k
Chbms hbms hbms_c 100p
Rhbms hbms_c stiff_pad 1500
XSTIFF stiff_pad stiff_vdda chip

* inductive copy: the same source behind its lead, so the clamp takes the stress
Rlead sup lead_r 1
Llead lead_r lead_pad 1u $ a metre of supply cable and the supply's output stage, which cannot follow a 10 ns edge
Rleada supa lead_vdda 1
Vhbml hbml 0 pwl 0 0 15u 0 15.01u 2k
Chbml hbml hbml_c 100p
Rhbml hbml_c lead_pad 1500
XLEAD lead_pad lead_vdda chip

.option maxord=1
.tran 0.1n 40u 0 5n

.control
save v(stiff_pad) i(v.xstiff.vclamp) i(vhbms) v(lead_pad) i(v.xlead.vclamp) i(vhbml) v(xlead.vddd)
+ v(xlead.vdda) v(xlead.in) v(xlead.xls.inb) v(xlead.out) v(xlead.outb) v(xlead.vddd_port)
+ v(xlead.gndd_clamp) v(xlead.xclamp.det) v(xlead.xclamp.gate) v(xlead.xclamp.body)
+ v(xlead.xclamp.xdrv.n1) v(xlead.xclamp.xdrv.n2) v(xlead.xclamp.xdrv.fd) v(xlead.xclamp.xdrv.src1)
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata recovery_vddd.dat v(stiff_pad) i(v.xstiff.vclamp) i(vhbms) v(lead_pad) i(v.xlead.vclamp) i(vhbml)
wrdata recovery_vddd_nodes.dat v(xlead.vddd) v(xlead.vdda) v(xlead.in) v(xlead.xls.inb) v(xlead.out)
+ v(xlead.outb) v(xlead.vddd_port) v(xlead.gndd_clamp) v(xlead.xclamp.det) v(xlead.xclamp.gate)
+ v(xlead.xclamp.body) v(xlead.xclamp.xdrv.n1) v(xlead.xclamp.xdrv.n2) v(xlead.xclamp.xdrv.fd)
+ v(xlead.xclamp.xdrv.src1)
.endc
.end
