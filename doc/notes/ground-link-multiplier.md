# Ground link written with the kit's multiplier

The ground link's four devices are each written as one sg13_hv_pmos line with `m = 909`, in place of 909 separate instances. The kit's sg13_hv_pmos subcircuit declares m and hands it to the PSP model as mult. Before relying on it we checked with DC sweeps at ss_cold (process ss, -40 C) that one line with m = N gives the same link as N separate instances of the same shape.

## Check

The sweep forces 0 to 1.29 A into a copy of the link in 129 steps, once from GNDA to GNDD and once the other way, and reads the link voltage. The same deck is run with each device as one line with m = N and as N instances. We run it with

    python3 -m mirail.sizing.ground_link --check-multiplier N

which takes the instance shape of cells/ground_link.spice (one finger of 10 um at L = 1.75 um), writes both curves to build/sizing/ground_link/multiplier_N/curves.csv, and exits non-zero if the two forms differ anywhere by more than the solver's tolerance (reltol = 1e-4 of the voltage plus 10 uV).

## Results

Schematic, ss_cold, one finger of 10 um at L = 1.75 um. Both polarities give the same figures, since the link is symmetric. Each form agrees with the other at every one of the 130 points of both curves.

| N | 0.1 A (V) | 0.5 A (V) | 1.29 A (V) | largest difference (V) | run time |
|---|---|---|---|---|---|
| 200 | 2.83603 | 6.10040 | 11.83431 | 0 | 19 s |
| 400 | 2.36287 | 4.13334 | 7.19638 | 0.000028 | 9 min 22 s |
| 909, the cell's own | 2.07122 | 2.92869 | 4.40996 | 0 | 13 min 2 s |

The figures are the same with m and as instances to every digit shown. The one difference above zero, 28 uV for N = 400, lies far inside the solver's tolerance. At N = 909 the curve meets the sweep's own figure for the cell, 4.40996 V at 1.29 A. Almost all of the run time goes to the deck of separate instances.

The earlier link, 2200 single fingers of 10 um at L = 4 um a device, was checked the same way at N = 40 (36.48459 V at 1.29 A in both forms, largest difference 1.9 mV at the one point where the two devices of a string stop sharing the voltage evenly). Its own N = 2200 did not finish in 25 minutes and gave no figure.

The two forms are therefore the same link in DC, and the cell uses m.

## What the multiplier does not carry

All copies made with m share one mismatch draw. That is acceptable here, because no row judges the link under mismatch. Only the DC curves were compared.
