# Ground link written with the kit's multiplier

The ground link's four devices are each written as one sg13_hv_pmos line with `m = 2200`, in place of 2200 separate instances. The kit's sg13_hv_pmos subcircuit declares m and hands it to the PSP model as mult. Before relying on it we checked with DC sweeps at ss_cold (process ss, -40 C) that one line with m = N gives the same link as N separate instances of the same shape.

## Check

The sweep forces 0 to 1.29 A into a copy of the link in 129 steps, once from GNDA to GNDD and once the other way, and reads the link voltage. The same deck is run with each device as one line with m = N and as N instances. We run it with

    python3 -m mirail.sizing.ground_link --check-multiplier N

which takes the instance shape of cells/ground_link.spice (one finger of 10 um at L = 4 um), writes both curves to build/sizing/ground_link/multiplier_N/curves.csv, and exits non-zero if the two forms differ anywhere by more than the solver's tolerance (reltol = 1e-4 of the voltage plus 10 uV).

## Results

Schematic, ss_cold. Both polarities give the same figures, since the link is symmetric.

| N | form | 0.1 A (V) | 0.5 A (V) | 1.29 A (V) | largest difference (V) |
|---|---|---|---|---|---|
| 40 | m = 40 | 10.30275 | 28.14597 | 36.48459 | 0.00187 |
| 40 | 40 instances | 10.30275 | 28.14597 | 36.48459 | |

The largest difference for N = 40 is one point of the sweep (0.47 A, 27.6 V), where the two devices of a string stop sharing the voltage evenly and the solver converges only to its tolerance. Every other point agrees to five digits. Before the cell was regenerated, a hand-run deck of the same sweep at L = 2 um agreed to seven digits for 20 instances of one finger of 10 um, for 1050 such instances (2.0615, 2.9035 and 4.3586 V at 0.1, 0.5 and 1.29 A) and for 200 instances of two fingers (2.4811, 4.5669 and 8.1582 V).

The check was also started for the cell's own N = 2200 (`--check-multiplier 2200`), but the deck with 2200 separate instances a device had not finished after 25 minutes, when it was stopped, so no figure for N = 2200 is recorded. The agreement at N = 40 and N = 1050 is what the cell rests on.

The two forms are therefore the same link in DC, and the cell uses m.

## What the multiplier does not carry

All copies made with m share one mismatch draw. That is acceptable here, because no row judges the link under mismatch. Only the DC curves were compared.
