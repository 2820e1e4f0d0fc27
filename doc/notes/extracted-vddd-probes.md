# Probes of the VDDD clamp that the extraction did not have

With esd12_clamp drawn, `signoff sim signoff/mirail.toml hbm_vddd_gndd recovery_vddd --corner tt,ss_cold,ss_hot,ff_hot -j 2 --samples 0 --out build/sim_esd12` gave no value at any corner. ngspice stopped with "no such vector xout.xclamp.body", and once that was mended, with "no such vector xout.xclamp.xdrv.n1". The matrix bench probes the same nets.

## Cause

Both benches keep three or two copies of the chip as subcircuits, and they read every terminal of the clamp's MOS devices for the oxide figures, named below the copy (xout.xclamp.xdrv.n1). Two things broke those names on the extracted core:

- Magic merges the array's body into gndd through the substrate, so the extracted netlist has no body net at all. LVS reads the schematic's ptap1 tie as a wire, so the two still match.
- Inner nets come out flat (xdrv_n1). signoff renames a probe xclamp.xdrv.n1 to xclamp.xdrv_n1 only where the clamp's instance is at the top of the deck, not below a copy, and the matrix writes its own decks.

## Fix

`python3 -m mirail.fold` now writes the folded netlist with the schematic's names:

- A net inside a block takes its hierarchical name (xdrv.n1 for xdrv_n1). ngspice prints it the same way below any instance, so one deck reads the schematic and the extraction alike.
- A net that Magic merged through the substrate gets the schematic's tie back (xarr_xrsub body gndd ptap1 R=2900) with nothing else on it. The devices stay on gndd as Magic has them, the tie carries no current, and v(xclamp.body) reads gndd. The extracted core is still simulated without the body lift.

A deck that probes an inner net of a drawn core at its own top level would now miss it, because signoff's rename to xdrv_n1 no longer fits. No deck does today. Both cores still match their schematics in `signoff run`, and esd_clamp's extracted peaks are unchanged (2.85 to 3.61 V).
