# Ground link wells against the substrate

Each of the link's four devices sits in its own n-well, and the chip's substrate is tied to GNDA on one side and GNDD on the other. With a ground offset the wells of the lower ground are forward-biased against the substrate. Neither the schematic nor Magic's capacitance-only extraction holds these junctions, so the glink bench adds them as a second figure beside the link's own leakage.

## Model and units

The kit has two n-well-to-substrate diodes. `ddnwpsub` (diodes.lib) is the outer junction of an isolation box over nBuLay, which our wells do not have. `dsub_2kv_mod` (sg13g2_esd.lib, is = 1.7e-16, xti = 3, eg = 1.11, no sidewall terms) is the plain n-well of the kit's diodevdd_2kv, and that is the one we use. Its area is in um2 and its perimeter in um, not in m2 and m. We checked this against the kit's own cell: the NWell of diodevdd_2kv in sg13g2_pr.gds measures 224.956 um2 and 81.12 um, exactly the sub_A and sub_P that the cell passes to the diode. A test runs the model at 27 C with a well of 67,514 um2 and finds is times area times (exp(V / Vt) - 1) within 1% at 0.3 V (tests/test_glink_figures.py).

`make gds` writes build/gds/ground_link_wells.spice from the GDS (`python3 -m mirail.link_gds`). Every well is 257.45 by 262.24 um, 67,514 um2 with a perimeter of 1039.4 um. The bench copies each well's voltage through a buffer, so that the junctions do not load the link whose current is the leakage row.

## Figures

Extracted link, glink bench at the +0.3 V offset (GNDA above GNDD), `signoff sim signoff/mirail.toml glink --corner tt,ss_cold,ss_hot,ff_hot`. Current flows from the substrate into the well, positive forward. The diode model has no process corner, so ss_hot and ff_hot differ only where the link's mid nets do.

| substrate at | corner | A1 (uA) | A2 (uA) | B1 (uA) | B2 (uA) | all four (uA) |
|---|---|---|---|---|---|---|
| GNDA | tt | 0 | 0.0038 | 1.25 | 0.0038 | 1.26 |
| GNDA | ss_cold | 7.0e-10 | 8.3e-7 | 7.3e-5 | 1.4e-9 | 7.4e-5 |
| GNDA | ss_hot | 1.6e-6 | 81.0 | 6477 | 81.0 | 6639 |
| GNDA | ff_hot | 3.2e-6 | 81.0 | 6475 | 81.0 | 6637 |
| GNDD | tt | -1.2e-5 | -1.2e-5 | -3.7e-14 | -1.2e-5 | -3.5e-5 |
| GNDD | ss_cold | -3.0e-7 | -1.5e-7 | -1.5e-16 | -1.5e-7 | -6.0e-7 |
| GNDD | ss_hot | -1.03 | -1.02 | -6.9e-7 | -1.02 | -3.07 |
| GNDD | ff_hot | -1.03 | -1.02 | -2.9e-6 | -1.02 | -3.07 |

With the substrate at GNDA, B1's well (tied to GNDD) is forward-biased by the whole 0.3 V and takes 6.5 mA at 125 C, and the wells on the inner nets take 81 uA each at about 0.15 V. With the substrate at GNDD the wells are reversed and draw about 1 uA each at 125 C. The link's own leakage is 1.80 uA at ff_hot on the same run, so a 0.3 V offset drives far more current through the substrate between the two grounds' taps than through the link. The leakage row stays the link's devices, as the specification words it.
