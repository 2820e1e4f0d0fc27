# The VDDD clamp's trigger on a powered rail

esd12_clamp repeats the VDDA scheme on VDDD and GNDD: the same RC detector, three inverters with a source-degenerated first stage, the Miller capacitor and its zero resistor, a fast trigger Mk on a 20 ns copy of the rail, and a thick-oxide Mn with Mb lifting its body. The difference is the device class of the chain, which is settled by the stress on a chip powered at 1.32 V behind a 1 uH lead.

## Device class

VDDD carries 20 pF, so with the clamp off a 2 kV edge lifts the rail from 1.32 V to 2.9 V in about 0.7 ns. Any trigger of the chain waits until the rail has run a threshold ahead of det or fd, then charges n1, n2 and Mn's 18 pF gate. Thick-oxide devices have Vtn + |Vtp| of 1.2 to 1.5 V, above the whole VDDD range, and at a 1.5 V rail a thick-oxide PMOS gives 58 uA/um at ss, 125 C against 260 uA/um for a thin-oxide one (`make sizes`). The chain is therefore thin oxide (sg13_lv, L = 0.13 um where speed matters and 0.5 um in inv1 and Mb). A thin-oxide gate in the chain sees at most the rail, and the rail is what the clamp holds below the 2.9 V limit anyway. Mn stays thick oxide: a thin-oxide Mn of the same drive would leak about 20 uA at 1.32 V, ff, 125 C, against 0.39 uA for 7200 um of sg13_hv_nmos.

Thin oxide costs standby at ff, 125 C. The clamp draws 4.18 uA there at 1.32 V against the 5 uA limit, most of it Mp's off-current (standby_vddd, schematic).

## First cut: the powered rail reached 3.03 V

With Mk at 20 um and inv2's NMOS at 10 um, the powered rail peaked at 2.72 V at tt, 2.86 V at ss_cold and 3.03 V at ss_hot (hand-run deck, the clamp on a 20 pF rail behind 1 ohm and 1 uH). n1 rose only 0.5 ns into the edge, n2 first followed the rail up through inv2's PMOS, and Mn's gate started to move 0.7 ns in.

Extra decoupling inside the clamp did not help: 20 pF more gave 3.00 V and 40 pF more 2.96 V at ss_hot. The trigger responds to the rail running ahead of fd, so a slower edge fires it later by the same amount, and the rail at which the clamp fires barely moves.

## Fix

Mk is 60 um and inv2's NMOS 30 um, so n1 rises sooner and n2 falls as soon as n1 passes a thin-oxide threshold. Mk alone brought ss_hot to 2.78 V, the skewed inv2 alone to 2.73 V, and both to 2.46 V. In recovery_vddd the worst thin-oxide voltage of the powered stress is now 2.08 to 2.39 V over the four corners (the level shifter's input PMOS, between its input and VDDD), and the clamp carries half of the stress current 0.56 to 0.60 ns into the edge (`signoff sim signoff/mirail.toml recovery_vddd --corner tt,ss_cold,ss_hot,ff_hot --schematic`). The ramp current at ff_hot is 7.3 uA and the loop keeps 59 deg, so neither paid for the stronger trigger.

## Where the VDDA lessons do not carry over

The first stage's ratio is 0.51 to 0.64 of VDDD (ratio_vddd in sweeps/sweeps.toml), not the 0.7 to 0.8 of the VDDA chain. At 1.08 V a ratio near 0.75 would leave inv1's PMOS about 0.27 V of gate drive, in weak inversion, where the ratio would swing with temperature. The late-release hazard that set the VDDA ratio does not bind here, since the VDDD rail stays below 1.4 V after 0.5 us at every corner (hbm_vddd_gndd, schematic).
