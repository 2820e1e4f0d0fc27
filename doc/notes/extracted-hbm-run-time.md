# Extracted 2 kV stress taking minutes

The extracted 2 kV stress at ss_hot on Magic's own netlist, `signoff sim -D folded= signoff/esd_clamp.toml hbm_vdda_gnda --corner ss_hot -j 1 --out build/work/layout/hbm`, took 173 s of wall time (peak 3.605 V), against 13.5 s for the schematic. The four corners of the one row would take over ten minutes.

## Cause

Magic writes every finger as its own device, so the extracted core holds 571 separate PSP instances (480 of them in Mn) where the schematic has 41. Each instance carries its own internal nodes, and the 2 us record takes many steps around the turn-on.

## Fix

`python3 -m mirail.fold` rebuilds the schematic's instances from Magic's fingers. It groups the fingers by model, length, gate, bulk and the pair of source and drain nets, checks that their width adds up to the schematic's within 1%, writes the schematic's instances with the same w, l and ng, shares Magic's junction areas out by width, and keeps every other device and every capacitance as Magic wrote them. `make folded` writes build/extracted/esd_clamp_folded.spice, and signoff/esd_clamp.toml simulates it (`-D folded=` gives Magic's netlist back). The same run, `signoff sim signoff/esd_clamp.toml hbm_vdda_gnda --corner ss_hot -j 1 --out build/work/layout/hbm_folded`, takes 15.7 s, and its peak of 3.607 V (extracted, folded) is 1.7 mV above the unfolded one.
