# Ground link voltage at 1.29 A

The ground link is two anti-parallel strings of two diode-connected sg13_hv_pmos, each device in its own n-well. Each device is 9090 um at L = 1.75 um, made of 909 single-finger instances of 10 um, so every finger lies inside the 0.3 to 10 um range of the kit's model card. Each instance sits in its own cell of an n+ tap mesh, and the netlist writes each device as one line with the kit's multiplier m = 909 (see ground-link-multiplier.md). The four wells take 0.267 mm2.

The link is the smallest in the sweep that leaks at most 1.8 uA at a 0.3 V offset at ff_hot (the specification allows 2 uA) and keeps the level shifter's thick oxide at most 7.0 V in every stress that crosses it (the specification allows 8.0 V). It leaks 1.80 uA and holds 4.41 V at 1.29 A at ss_cold and 4.12 V at ss_hot (glink bench, schematic). That misses the plan's 3.5 V budget, which no link of this topology inside the leakage limit reaches (see below).

The netlist is generated. `python3 -m mirail.sizing.ground_link` runs the sweep and writes build/tables/ground_link.csv, and adding `--cell` writes the chosen row to cells/ground_link.spice (`--from-table` skips the sweep). The generator refuses a row whose fingers lie outside the card's range. A test checks that the cell matches the generator for its own size.

## How the stress current flows

When GNDA is above GNDD, string A conducts through its channels and string B through the p+ drain to n-well junctions of its two devices, which are forward biased in that direction. In the chosen link the junctions carry 1.12 A and the channels 0.17 A at 1.29 A and ss_cold (1.19 A and 0.10 A at ss_hot), from an operating point of the sweep's deck with a 0 V source in series with string B's ntap1 (schematic). The junction path therefore sets the voltage, and the opposite polarity is the mirror image.

## Series resistance of a junction in the kit's model

The kit's sg13_hv_pmos card sets the PSP body network to `rjundo = 5000*l/w` and `rwello = 0.001*ng/w`. PSP103 multiplies both by the number of fingers and divides them again through its multiplier, so every instance has

    R = 5000 L / W + 0.001 ng / W   (ohm, with W and L in metres, W the width of the instance)

between its drain junction and its bulk terminal, in series with our own ntap1. The junction model also turns linear above `imax` = 2.45 mA a finger, which adds about 8 ohm divided by the number of fingers at -40 C and more when hot.

These are per instance. For a device of total width W split into instances of ng fingers, the first term comes to 5000 L / W whatever the split, and the well term to 0.001 ng / W. Only the fingers of each instance count in the well term, so instances of one finger keep it smallest, and the finger width does not enter at all. The table compares the terms of one device.

| term | 2200 instances of one finger of 10 um, 22000 um, L = 4 um | now: 909 instances of one finger of 10 um, 9090 um, L = 1.75 um |
|---|---|---|
| 5000 L / W | 0.91 ohm | 0.96 ohm |
| 0.001 ng / W | 0.045 ohm | 0.11 ohm |
| linear junction | none, 0.52 mA a finger is below imax | none, 1.23 mA a finger |
| ntap1 | 0.0074 ohm | 0.020 ohm |

The ntap1 of a device is computed from the n+ area and perimeter of its mesh with the kit's formula (9.8e-10 ohm m2 and 9.8e-4 ohm m). The stripes are 1 um wide, the width NBL.a asks of an ntap1, and 1 um clear of the active area. The 909 cells of a device are laid out 47 by 20, 256 by 261 um.

## Why 3.5 V is out of reach

The first term depends only on W/L, and the leakage limit caps W/L because the channels in weak inversion carry almost all of the leakage. At the 1.8 uA margin W/L stops near 4550 at L = 1 um, 5200 at L = 1.75 um and 5300 at L = 2 um, and stays near 5500 from L = 3 um on. That leaves at least 0.91 ohm a device. With about 1.1 A in the junctions, each device of string B drops at least 1.0 V across its series resistance and about 1.0 V across its junction at -40 C, so no size of this topology inside the leakage limit reaches 3.5 V in the kit's model. A junction device without the PSP body network (the kit's dantenna and dpantenna in diodes.lib, or its ESD diodes in sg13g2_esd.lib) would avoid the 5000 L / W term, but it lies outside the link as specified.

## Oxide budget

In a stress that crosses the link, the level shifter's worst thick oxide is the link's voltage plus the rest of the path. We measured the rest with the previous link (2200 instances at L = 4 um) and turned it into a budget for the link's voltage at 1.29 A at each of the sweep's stress corners:

    budget = 7.0 V - clamp share - supply step - 0.1 V

| corner | ls_vox_max_v (V) | link at 1.29 A, glink (V) | clamp share (V) | supply step (V) | budget (V) |
|---|---|---|---|---|---|
| ss_cold | 6.30 | 4.13 | 2.17 | 0.22 | 4.51 |
| ss_hot | 6.23 | 3.79 | 2.45 | 0.32 | 4.13 |

The clamp share is ls_vox_max_v of hbm_vdda_gndd less the link's voltage at 1.29 A from glink. It is the VDDA clamp's voltage, less the small gap between the latch's high output and VDDA. The supply step is how far +2 kV VDDA to VDDD reads above +2 kV VDDA to GNDD. In that stress GNDD sits a reverse diode above VDDD, and the output of the input inverter, which floats, follows VDDD part of the way down, so the gate of XMNU sits below GNDD. The last 0.1 V is kept for the twelve-case stress matrix, which judges the chosen link after this estimate. tt and ff_hot need no figure of their own in the sweep: the same runs put the rest of their path at 2.34 and 2.37 V, below the 2.39 V of ss_cold, and their link voltage is lower than at ss_cold.

The clamp shares come from hbm_vdda_gndd on the whole chip (both clamps, both reverse diodes, the extracted VDDA core, the rest schematic). The supply steps come from a hand-run deck of the eight stresses that cross the link on the same chip at the four corners, since the matrix bench did not exist yet. On the chosen link that deck and the matrix bench agree to 1 mV in every corner.

## Sweep

The sweep runs 181 rows in about 2 min 40 s (schematic). At each length from 1 to 4 um the widths climb in 100 um steps to the last one inside the leakage margin with single fingers and one step beyond, each as instances of one, two and three fingers of 10 um. Leakage is at ff_hot, the voltages are at 1.29 A (the worse polarity), and area covers the four wells to the outer edges of their tap meshes. These rows bracket the choice.

| W (um) | L (um) | instances x fingers | area (mm2) | leakage (uA) | ss_cold (V) | ss_hot (V) | verdict |
|---|---|---|---|---|---|---|---|
| 4550 | 1 | 455 x 1 | 0.115 | 1.80 | 4.94 | 4.72 | above the ss_hot budget |
| 7580 | 1.5 | 758 x 1 | 0.215 | 1.80 | 4.52 | 4.24 | above the ss_hot budget |
| 8790 | 1.7 | 879 x 1 | 0.259 | 1.80 | 4.43 | 4.14 | above the ss_hot budget |
| 8990 | 1.75 | 899 x 1 | 0.262 | 1.78 | 4.44 | 4.15 | above the ss_hot budget |
| 9090 | 1.75 | 909 x 1 | 0.267 | 1.80 | 4.41 | 4.12 | chosen |
| 9190 | 1.75 | 919 x 1 | 0.267 | 1.82 | 4.39 | 4.09 | leaks too much |
| 9080 | 1.75 | 454 x 2 | 0.189 | 1.78 | 4.65 | 4.52 | above the ss_hot budget |
| 9090 | 1.75 | 303 x 3 | 0.163 | 1.79 | 4.84 | 4.66 | above the ss_hot budget |
| 9290 | 1.8 | 929 x 1 | 0.270 | 1.78 | 4.42 | 4.13 | accepted |
| 10300 | 2 | 1030 x 1 | 0.321 | 1.75 | 4.40 | 4.10 | accepted |
| 10500 | 2 | 525 x 2 | 0.233 | 1.76 | 4.56 | 4.42 | above the ss_hot budget |
| 13230 | 2.5 | 1323 x 1 | 0.428 | 1.76 | 4.29 | 3.97 | accepted |
| 22000 | 4 | 2200 x 1 | 0.905 | 1.80 | 4.13 | 3.79 | accepted, the previous link |
| 9090 | 1.75 | 1818 x 1, fingers of 5 um | 0.318 | 1.82 | 4.40 | 4.10 | leaks too much |

The ss_hot budget binds everywhere. Shorter channels leak more a square, so W/L must fall, and below L = 1.75 um the link voltage at ss_hot passes its budget (by 8 mV at L = 1.7 um). Two or three fingers an instance save 29% or 39% of the area but put 0.40 or 0.54 V more on the link at ss_hot. The 5 um fingers show that narrower fingers cost area and change little else. Against the previous link the area falls from 0.905 to 0.267 mm2 for 0.28 V more at ss_cold and 0.33 V more at ss_hot.

## Results

The glink bench (`signoff sim signoff/mirail.toml glink --corner tt,ss_cold,ss_hot,ff_hot`, schematic) and hbm_vdda_gndd (`signoff sim signoff/mirail.toml hbm_vdda_gndd --corner tt,ss_cold,ss_hot,ff_hot`, extracted VDDA core, the rest schematic) give these figures with the previous link and with the chosen one. The bench's own link voltage is the peak of V(gnda) - V(gndd) in its record.

| corner | glink at 1.29 A, before (V) | now (V) | ls_vox_max_v, before (V) | now (V) | link in hbm_vdda_gndd, now (V) |
|---|---|---|---|---|---|
| tt | 4.03 | 4.32 | 6.12 | 6.39 | 4.31 |
| ss_cold | 4.13 | 4.41 | 6.30 | 6.56 | 4.40 |
| ss_hot | 3.79 | 4.12 | 6.23 | 6.55 | 4.11 |
| ff_hot | 3.75 | 4.07 | 5.87 | 6.17 | 4.06 |

The leakage at ff_hot is 1.80 uA before and now.

The matrix bench (`signoff sim signoff/mirail.toml matrix --corner tt,ss_cold,ss_hot,ff_hot`, extracted VDDA core, the rest schematic) judges the chosen link over all twelve stresses. The worst thick oxide of the eight that cross the link (link_thick_oxide_max_v) comes from +2 kV VDDA to VDDD at every corner.

| corner | link_thick_oxide_max_v (V) | +2 kV VDDA to GNDD (V) | worst stress driving VDDD positive (V) |
|---|---|---|---|
| tt | 6.65 | 6.39 | 6.11 |
| ss_cold | 6.79 | 6.56 | 6.20 |
| ss_hot | 6.87 | 6.55 | 6.27 |
| ff_hot | 6.42 | 6.17 | 5.97 |

The worst, 6.87 V at ss_hot, is 0.13 V inside 7.0 V, against 6.89 V that the budget predicts. The stresses that drive VDDD positive (+2 kV VDDD to GNDA and -2 kV VDDA to VDDD) are set by esd12_clamp and stay 0.45 to 0.6 V below the worst.

## Caveats

- The result rests on the kit applying its body network and its junction limit per instance, and on the multiplier doing the same (ground-link-multiplier.md). The link is judged on the schematic. If it is drawn later, the extracted netlist must keep the instances apart, as m or as separate instances, because one device of 909 fingers puts 100 ohm of well resistance behind its junctions.
- The budget was measured with the present VDDA clamp, esd12_clamp and reverse diodes. A change to any of them moves the clamp share or the supply step, and the sweep's constants must be measured again.
- The copies made with m share one mismatch draw. No row judges the link under mismatch.
