# Ground link fingers outside the model card

The previous ground link wrote each device as 40 instances of two fingers of 131 um at L = 2 um. The kit's sg13_hv model card states a range of 0.3 to 10 um a finger, so the link's figures (4.68 V at 1.29 A at ss_cold, 6.96 V on the level-shifter oxide at ss_hot) came from a device outside it and earned no credit.

## Cause

The card puts 0.001 ng / W ohm of well resistance behind the drain junctions of every instance, which for a device of total width W and ng fingers an instance comes to 0.001 ng / W for the whole device. The link was split into a few wide instances to keep that term and the instance count small, because each instance was a separate PSP device and the benches slowed down with every one. The same width in fingers of 10 um or less then needed 27 fingers an instance at 80 instances, the well term grew to 1.3 ohm a device, and the link gave 6.18 V at 1.29 A (ss_hot).

## Fix

Each device is now 2200 instances of a single finger of 10 um at L = 4 um (22000 um), written as one line with the kit's own multiplier m. A DC sweep at ss_cold showed that m = N gives the same link voltage as N separate instances (ground-link-multiplier.md), so the instance count no longer costs simulation time. Every instance sits in a cell of an n+ tap mesh, and the sizing sweep refuses rows outside the card's range. On the schematic, the glink bench gives 1.80 uA at ff_hot and 4.13 V at 1.29 A at ss_cold, and hbm_vdda_gndd gives at most 6.11 V on the level-shifter oxide (ss_hot), with every device of both benches inside its card's range (`signoff sim signoff/mirail.toml glink hbm_vdda_gndd --corner tt,ss_cold,ss_hot,ff_hot --schematic`).

The link has since been chosen again by area, with the same kind of instance: 909 single fingers of 10 um at L = 1.75 um a device, 0.267 mm2 against 0.905 mm2 (ground-link-stress-voltage.md).
