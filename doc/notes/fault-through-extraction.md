# A planted circuit fault that never reached the simulated netlist

Once every bench simulated the extracted core, the planted fault mb_gate_on_n1 (Mb's gate on n1 instead of n2) stopped being caught: `signoff run signoff/mirail.toml --only faults` reported that build/extracted/esd_clamp_folded.spice is not an extraction of the patched cell, and standby_typical gave no value.

## Cause

The patch changed cells/esd_driver.spice only. The benches no longer read that file for the core; they read the folded extraction of the GDS, which the layout script draws from its own device table. The patched schematic and the unpatched layout disagreed, so signoff refused the extraction, and a run that gives no value is not a catch.

## Fix

The patch makes the same slip in the layout script's device table as in the netlist, as a designer editing both would, and the fault's build step (`make folded`) draws, extracts and folds the core again. The extracted core then draws 728 uA at tt and 3.3 V (standby bench), against 1 uA, and the fault is caught.
