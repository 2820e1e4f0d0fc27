# Timestep too small when a powered stress fires the clamp

The recovery bench stopped at tt, ss_cold and ff_hot with 'timestep too small' at 15.013 us, just as the 2 kV stress fired the clamp with VDDA at 3.6 V. The pad was at 4.8 V with the gate of Mn rising through 0.9 V.

## Cause

A DC sweep of Mn alone, written as one instance of 4800 um with 240 fingers, shows its drain current jumping from 3 mA to 45 mA between Vgs = 0.53 V and 0.54 V at Vds = 4.75 V. The kit's card sets the PSP internal bulk resistance to 0.002 ng/w an instance, which is 100 ohm for that instance. Impact-ionization current through 100 ohm lifts the internal bulk and folds the drain current, and the simulator cannot follow the fold. Tying the bulk terminal of Mn to GNDA did not help, since the resistance is inside the model.

## Fix

Mn is written as 16 instances of 300 um with 15 fingers of 20 um, the grouping the array will be drawn in. Each instance carries one sixteenth of the current through the same bulk resistance, and the sweep at 4.9 V no longer jumps. The recovery bench runs at every corner. A coarse tolerance (reltol = 1e-3) also got through the fold, but it hid a real failure elsewhere (see the note on the powered chatter lock), so it is not used.

## Fingers inside the model card's range

Fingers of 20 um lie outside the 0.3 to 10 um range of the kit's sg13_hv card. Mn is now 32 instances of 15 fingers of 10 um (4800 um as before). The card's internal bulk resistance of 0.002 ng/w an instance is then 200 ohm, twice the 100 ohm of an instance of 15 fingers of 20 um, but each instance carries half the current, so the bulk lift stays the same. 16 instances of 30 fingers of 10 um would have doubled it.

`make fold` sweeps the gate of Mn alone in 10 mV steps at drain voltages from 3 to 6 V, with body on the array's 4.37 kohm spreading resistance, and the whole core from 4.5 to 6 V with its chain holding Mn off (sweeps/sweeps.toml, bench fold). Mn alone is the schematic's esd_array; the core is the extracted, folded netlist, whose Mn instances have the schematic's shapes by construction of the folding, so Mn alone would sweep the same there.

| corner | Mn alone folds at | gate voltage of the fold at 3 V / 6 V | largest jump in one step | core at 6 V, extracted |
|---|---|---|---|---|
| tt | every drain voltage from 3 to 6 V | 0.58 / 0.34 V | 354 times | 11 nA, no fold |
| ss_cold | every drain voltage from 3 to 6 V | 0.68 / 0.48 V | 1439 times | 0.4 nA, no fold |
| ss_hot | every drain voltage from 3 to 6 V | 0.57 / 0.27 V | 80 times | 0.19 uA, no fold |
| ff_hot | every drain voltage from 3 to 6 V | 0.42 / 0.12 V | 34 times | 2.9 uA, no fold |

So Mn folds in the model whenever its gate passes through a few hundred millivolts above threshold with 3 V or more on its drain, at every corner. That happens only while the chain is switching it, and the fold raises the current that the clamp carries. With the chain holding the gate at GNDA the core does not fold up to 6 V. The 2 kV benches step through the fold at the gear tolerance the configuration sets.
