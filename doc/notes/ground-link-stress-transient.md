# Ground link sweep stopping on a timestep too small

The first version of the sizing sweep ramped 1.29 A into the link in 1 us and read the voltage from the transient. Up to a quarter of the rows stopped with "timestep too small" at ss_cold or ss_hot, and which rows stopped changed with the transient step.

## Cause

Every failing row was one whose link passes about 12 V on the way to 1.29 A. There the two devices of a string stop sharing the voltage evenly (for W = 600 um, L = 0.4 um, 80 fingers at ss_cold, mid_a leaves the half-way point by 46 mV at 12.8 V while mid_b stays on it), and the integrator cannot follow the jump under a current drive.

## Fix

The sweep now takes the stress point from a DC sweep of the current source in 129 steps, which gives the same voltages as the transient where both run (21.05 V for that row) and completes on every row. The glink bench keeps its current ramp in time. It runs at every corner with the chosen link, which stays below 4.5 V at 1.29 A.

## Step size

While the link was written as tens of separate instances a device, the glink bench and the sweep's leakage run took 100 ns steps and the hbm_vdda_gndd bench capped its steps at 1 ns, because every step evaluated every instance. Each device is now one line with the kit's multiplier (ground-link-multiplier.md), so a copy of the link is four PSP devices.

The glink bench and the sweep's leakage run are back at 20 ns steps, and glink takes about 2 s a corner with the same figures as 100 ns steps (1.7983 uA at ff_hot, 4.1328 V at ss_cold, with the 2200-instance link of 22000 um at L = 4 um). The hbm_vdda_gndd bench keeps its 1 ns cap, which now saves time on the rest of the circuit. With 0.1 ns steps a corner took 26 s instead of 4 to 6 s, and the worst oxide voltage came out at most 4 mV lower (6.2253 V against 6.2295 V at ss_cold), so the cap errs on the safe side.
