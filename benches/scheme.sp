* scheme: whole two-domain circuit, one copy under a +2 kV VDDA edge, one under a +2 kV VDDD edge, one on 0.1 ms ramps
.include ../cells/esd_clamp.spice
.include ../cells/esd12_clamp.spice
.param vdd=3.3 vddd=1.2

* one chip: both domains' buses, decoupling, clamps and reverse diodes with their wiring, the
* ground link behind its series budget on each side, and the level shifter
.subckt chip vdda_pad gnda_pad vddd_pad gndd_pad
XRBUS vdda_pad vdda Rparasitic R=0.5
XCDEC vdda gnda_pad cap_cmim w=182.6u l=182.6u
XRWA vdda vdda_clamp Rparasitic R=0.04
XRWG gnda_clamp gnda_pad Rparasitic R=0.04
Vclamp vdda_clamp vdda_port 0
XCLAMP vdda_port gnda_clamp esd_clamp
XRWDA vdda vdda_diode Rparasitic R=0.04
XRWDG gnda_diode gnda_pad Rparasitic R=0.04
XDIODE vdda_diode gnda_diode reverse_diode
XRBUSD vddd_pad vddd Rparasitic R=0.5
XCDD vddd gndd_pad cap_cmim w=115.5u l=115.5u
XRWAD vddd vddd_clamp Rparasitic R=0.04
XRWGD gndd_clamp gndd_pad Rparasitic R=0.04
Vclamp12 vddd_clamp vddd_port 0
XCLAMP12 vddd_port gndd_clamp esd12_clamp
XRWDAD vddd vddd_diode Rparasitic R=0.04
XRWDGD gndd_diode gndd_pad Rparasitic R=0.04
XDIODE12 vddd_diode gndd_diode reverse_diode
XRLA gnda_pad link_gnda Rparasitic R=0.04
XLINK link_gnda link_gndd ground_link
XRLD link_gndd gndd_pad Rparasitic R=0.04
Rin in gndd_pad 10k
XLS vddd gndd_pad vdda gnda_pad in out outb level_shifter
XCLO out gnda_pad cparasitic c=20f
XCLOB outb gnda_pad cparasitic c=20f
.ends chip

* stressed copies: HBM from the VDDA pad to the GNDA pad, and from the VDDD pad to the GNDD pad,
* every other pad floating
Vhbm hbm 0 pwl 0 0 10n 2k
Chbm hbm hbm_c 100p
Rhbm hbm_c s_vdda 1500
XS s_vdda 0 s_vddd s_gndd chip
Vhbmd hbmd 0 pwl 0 0 10n 2k
Chbmd hbmd hbmd_c 100p
Rhbmd hbmd_c d_vddd 1500
XD d_vdda d_gnda d_vddd 0 chip

* ramped copy: both supplies through 1 ohm, grounds at 0
Vsupa supa 0 pwl 0 0 100u {vdd}
Rsupa supa r_vdda 1
Vsupd supd 0 pwl 0 0 100u {vddd}
Rsupd supd r_vddd 1
XR r_vdda 0 r_vddd 0 chip

.tran 0.1n 120u 0 100n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata scheme.dat v(s_vdda) i(vhbm) i(v.xs.vclamp) v(d_vddd) i(vhbmd) i(v.xd.vclamp12)
+ v(r_vdda) i(v.xr.vclamp) v(r_vddd) i(v.xr.vclamp12)
.endc
.end
