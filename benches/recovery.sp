* recovery: VDDA switched on to {vdd}, then a +2 kV HBM stress at 15 us, on a stiff and on an inductive supply
.include ../cells/esd_clamp.spice
.param vdd=3.6

* one chip: VDDA bus and decoupling, clamp with its array wiring
.subckt chip vdda_pad
XRBUS vdda_pad vdda Rparasitic R=0.5
XCDEC vdda 0 cap_cmim w=182.6u l=182.6u
XRWA vdda vdda_clamp Rparasitic R=0.04
XRWG gnda_clamp 0 Rparasitic R=0.04
Vclamp vdda_clamp vdda_port 0
XCLAMP vdda_port gnda_clamp esd_clamp
.ends chip

* supply switched on in 10 ns, the same edge for both copies
Vsup sup 0 pwl 0 0 10n {vdd}

* stiff copy: the source behind 1 ohm
Rstiff sup stiff_pad 1
Vhbms hbms 0 pwl 0 0 15u 0 15.01u 2k
Chbms hbms hbms_c 100p
Rhbms hbms_c stiff_pad 1500
XSTIFF stiff_pad chip

* inductive copy: the same source behind its lead, so the clamp takes the stress
Rlead sup lead_r 1
Llead lead_r lead_pad 1u $ a metre of supply cable and the supply's output stage, which cannot follow a 10 ns edge
Vhbml hbml 0 pwl 0 0 15u 0 15.01u 2k
Chbml hbml hbml_c 100p
Rhbml hbml_c lead_pad 1500
XLEAD lead_pad chip

* First-order Gear: at ss_cold the second-order step collapsed to 1e-20 s as the inductive
* copy's clamp turned on near 6.6 V. The first order moves the other corners' figures by 3 mV.
.option maxord=1
.tran 0.1n 40u 0 10n

.control
save v(stiff_pad) i(v.xstiff.vclamp) i(vhbms) v(lead_pad) i(v.xlead.vclamp) i(vhbml)
run
set wr_singlescale
set wr_vecnames
* 12 digits, since steps near the stress at 15 us are shorter than 1 ps
option numdgt=12
wrdata recovery.dat v(stiff_pad) i(v.xstiff.vclamp) i(vhbms) v(lead_pad) i(v.xlead.vclamp) i(vhbml)
.endc
.end
