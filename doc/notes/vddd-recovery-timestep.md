# recovery_vddd stopped at the stress edge at ss_cold

With the VDDA recovery bench's step cap of 10 ns, the VDDD copy stopped at ss_cold with "timestep too small" at exactly 15 us, the breakpoint of the stress edge, in the stiff copy's n1.

## Cause

The stiff copy sits on a settled 1.32 V rail until 15 us, so the solver arrives at the edge with a 10 ns step, and the fast trigger moves n1 by a volt within a fraction of a nanosecond after it.

## Fix

The step cap is 5 ns. The four corners run, and tt, ss_hot and ff_hot give the same figures as with 10 ns to within 0.1% (`signoff sim signoff/mirail.toml recovery_vddd --corner tt,ss_cold,ss_hot,ff_hot --schematic`). Second-order Gear also ran, but the first order is kept for the same reason as on VDDA.
