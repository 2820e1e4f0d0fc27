# Model: the level shifter's oxide with VDDD below GNDD

In the +2 kV VDDA-to-VDDD stress, VDDD is the return and sits lowest, GNDD one reverse diode above it, GNDA above GNDD by the ground link and VDDA above GNDA by the clamp. On the transistors the worst thick oxide is XMNU's, 6.65 V between its gate inb and out, in the copy whose latch has out high (tt). The model read 6.09 V on XMND instead, 8.4 % low at tt and 10.1 % at ss_hot (model bench, twelve cases). Two things were missing.

1. The model's latch holds the state of its card, outb high, which the VDDA-to-GNDD stress finds worse. It never took the state with out high, whatever the tipping load.
2. With VDDD 0.93 V below GNDD and in on GNDD, inb sits 0.26 V below GNDD on the transistors, because XMPI's drain conducts into its n-well on VDDD and XMNI, with its gate at its source, opens in weak inversion. The model's inb had no path to VDDD, and its input inverter, with both halves off, still passed 6.7 uS to GNDD through the tail of its 80 mV switching slope. inb stayed on GNDD.

## Fix

Each matrix case runs the model twice, with the latch in each state, and takes the worse of the four copies, as the transistors' two tipped copies do. The module has two more junction laws, from inb to VDDD and from GNDD to inb, fitted at each corner like the latch junctions. A second copy of the level shifter in the junction run has in and GNDD at 0 V while VDDD is swept 0 to -2 V, and its current and inb give both laws at once. The input inverter switches over 20 mV (`sinv`) instead of the pull-up's 80 mV, so that its off halves pass a few pA. The model bench prints the run as `source ls input junctions`, the laws as fit_link_isd_dp to fit_link_rs_dn, and the worst error of inb over the sweep to 1.6 V as fit_error_link_ls_input_inb_v (18 mV at tt, 4 mV at ss_cold).

| model bench, tt | model, VDDA to VDDD +2 kV (V) | transistors (V) | error |
|---|---|---|---|
| latch fixed, no input junctions | 6.09 (XMND) | 6.65 (XMNU) | 8.4 % |
| both states, input junctions | 6.25 (XMNU, out high) | 6.65 (XMNU) | 6.0 % |

The 6 % left is the model's high output, which trails VDDA by 0.1 V at its peak where the transistors' out follows it within 5 mV. The pull-up is fitted to the VDDA-to-GNDD stress alone.
