# Ground link voltage at 1.29 A

The ground link is two anti-parallel strings of two diode-connected sg13_hv_pmos, each device in its own n-well. Each device is 22000 um at L = 4 um, made of 2200 single-finger instances of 10 um, so every finger lies inside the 0.3 to 10 um range of the kit's model card. Each instance sits in its own cell of an n+ tap mesh, and the netlist writes each device as one line with the kit's multiplier m = 2200 (see ground-link-multiplier.md). The link leaks 1.80 uA at a 0.3 V offset at ff_hot, against the specification's 2 uA, and holds 4.13 V at 1.29 A at ss_cold and 3.79 V at ss_hot (glink bench, schematic). That misses the 3.5 V budget, but the level-shifter oxide row is met at every corner with at least 1.89 V to spare.

The netlist is generated. `python3 -m mirail.sizing.ground_link` runs the sweep and writes build/tables/ground_link.csv, and adding `--cell` writes the chosen row to cells/ground_link.spice (`--from-table` skips the sweep). The generator refuses a row whose fingers lie outside the card's range. A test checks that the cell matches the generator for its own size.

## How the stress current flows

When GNDA is above GNDD, string A conducts through its channels and string B through the p+ drain to n-well junctions of its two devices, which are forward biased in that direction. In the chosen link the junctions carry 1.14 A and the channels 0.15 A at 1.29 A and ss_cold (1.21 A and 0.08 A at ss_hot, from an operating point with a 0 V source in series with each ntap1 of string B). The junction path therefore sets the voltage, and the opposite polarity is the mirror image.

## Series resistance of a junction in the kit's model

The kit's sg13_hv_pmos card sets the PSP body network to `rjundo = 5000*l/w` and `rwello = 0.001*ng/w`. PSP103 multiplies both by the number of fingers and divides them again through its multiplier, so every instance has

    R = 5000 L / W + 0.001 ng / W   (ohm, with W and L in metres, W the width of the instance)

between its drain junction and its bulk terminal, in series with our own ntap1. The junction model also turns linear above `imax` = 2.45 mA a finger, which adds about 8 ohm divided by the number of fingers at -40 C and more when hot.

These are per instance. For a device of total width W split into instances of ng fingers, the first term comes to 5000 L / W whatever the split, and the well term to 0.001 ng / W. Only the fingers of each instance count in the well term, so instances of one finger keep it smallest, and the finger width does not enter at all. With in-range fingers written as 80 instances of 27 fingers, ng was 27 and the link gave 6.18 V. The table compares the terms of one device.

| term | before: 40 instances of two fingers of 131 um, 10500 um, L = 2 um | now: 2200 instances of one finger of 10 um, 22000 um, L = 4 um |
|---|---|---|
| 5000 L / W | 0.95 ohm | 0.91 ohm |
| 0.001 ng / W | 0.19 ohm | 0.045 ohm |
| linear junction at -40 C | 0.10 ohm | none, 0.52 mA a finger is below imax |
| ntap1 | 0.040 ohm | 0.0074 ohm |

The ntap1 of a device is computed from the n+ area and perimeter of its mesh with the kit's formula (9.8e-10 ohm m2 and 9.8e-4 ohm m). The stripes are 1 um wide, the width NBL.a asks of an ntap1, and 1 um clear of the active area. The 2200 cells of a device are laid out 61 by 37, 469 by 482 um.

## Why 3.5 V is out of reach

The first term depends only on W/L, and the leakage limit caps W/L because the channels in weak inversion carry almost all of the leakage. The leakage per square falls with L up to about 3 um and then stays flat, so W/L stops near 5300 at L = 2 um and near 5500 from L = 3 um on, at the 1.8 uA margin. That leaves 0.91 ohm a device. With 1.14 A in the junctions, each device of string B drops 1.1 V across its series resistance and 1.0 V across its junction at -40 C, 4.13 V for the two. No size of this topology inside the leakage limit reaches 3.5 V in the kit's model. A junction device without the PSP body network (the kit's dantenna and dpantenna in diodes.lib, or its ESD diodes in sg13g2_esd.lib) would avoid the 5000 L / W term, but it lies outside the link as specified.

## Sweep

These rows are from the sweep (`python3 -m mirail.sizing.ground_link`, schematic). Every finger is 10 um. Leakage is at ff_hot, and area covers the four wells to the outer edges of their tap meshes. The sweep has 25 rows and takes about 30 s.

| W (um) | L (um) | instances x fingers | area (mm2) | leakage (uA) | ss_cold (V) | ss_hot (V) |
|---|---|---|---|---|---|---|
| 10500 | 2 | 1050 x 1 | 0.32 | 1.78 | 4.35 | 4.05 |
| 10500 | 2 | 525 x 2 | 0.23 | 1.76 | 4.56 | 4.42 |
| 16000 | 3 | 1600 x 1 | 0.57 | 1.75 | 4.24 | 3.91 |
| 16500 | 3 | 1650 x 1 | 0.58 | 1.81 | 4.17 | 3.84 |
| 22000 | 4 | 2200 x 1 | 0.91 | 1.80 | 4.13 | 3.79 |
| 22000 | 4 | 1100 x 2 | 0.71 | 1.75 | 4.25 | 4.05 |
| 23000 | 4 | 2300 x 1 | 0.94 | 1.88 | 4.04 | 3.69 |
| 27500 | 5 | 1375 x 2 | 1.03 | 1.75 | 4.20 | 3.99 |
| 27500 | 5 | 2750 x 1 | 1.25 | 1.81 | 4.11 | 3.75 |
| 10500 | 2 | 2100 x 1, fingers of 5 um | 0.39 | 1.80 | 4.34 | 4.04 |

The sweep takes the lowest link voltage inside 1.8 uA, counting rows within 0.05 V of it as equal and taking the smallest of those. That is the 22000 um row at L = 4 um. Two fingers an instance save a fifth of the area and cost 0.12 V. The link at L = 2 um would take a third of the area for 0.22 V more. The last row shows that narrower fingers change little but the area.

## Level-shifter oxide

The hbm_vdda_gndd bench gives these worst thick-oxide voltages (limit 8.0 V, schematic, every device of the bench inside its card's range). The first column is the previous link with fingers of 131 um, in the same bench.

| corner | before (V) | now (V) | VDDA - GNDD, now (V) |
|---|---|---|---|
| tt | 6.62 | 5.94 | 6.18 |
| ss_cold | 6.75 | 6.07 | 6.28 |
| ss_hot | 6.96 | 6.11 | 6.39 |
| ff_hot | 6.57 | 5.76 | 6.04 |

The runs are `signoff sim signoff/mirail.toml glink hbm_vdda_gndd --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --schematic`, with the driver's fast trigger in place. The budget of 8.0 V minus 3.8 V at the rail minus 3.5 V for the link assumed 3.8 V between VDDA and GNDA. The clamp holds 2.2 to 2.7 V there at 1.29 A, so the row passes with the link at 4.1 V.

## Caveats

- The result rests on the kit applying its body network and its junction limit per instance, and on the multiplier doing the same (ground-link-multiplier.md). The link is judged on the schematic. If it is drawn later, the extracted netlist must keep the instances apart, as m or as separate instances, because one device of 2200 fingers puts 100 ohm of well resistance behind its junctions.
- The four wells take 0.91 mm2, against 0.20 mm2 before.
- The copies made with m share one mismatch draw. No row judges the link under mismatch.
