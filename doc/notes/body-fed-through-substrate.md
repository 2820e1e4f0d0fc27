# Body taps sharing a p-region with the GNDA guard ring

With DRC clean, LVS of the drawn core failed with "the device at (111.76, 15.15) reaches the rest of its net only through the well or substrate: join them with metal", `signoff run signoff/esd_clamp.toml --only drc,lvs` on the layout. The device is Mb, whose drain drives the body taps of the array.

## Cause

In the schematic the body reaches GNDA only through XRSUB, a ptap1 that stands for the spreading resistance and that LVS reads as a wire. In the layout the body taps sat inside the GNDA guard ring in one p-region, and the check finds a net that feeds a device and joins another net only through that shared substrate. Joining body to GNDA with metal, as the message suggests, would short Mb's drive, so the substrate trigger would be lost.

## Fix

A third ring, an n-well ring tied to VDDA, now sits between the array and the GNDA guard ring, so from the array outward come an n-well ring, the GNDA guard ring and the outer VDDA n-well ring. The body taps are then the only taps of their p-region, and the check passes. The well is shallow and the substrate still joins body to GNDA below it, which Magic also does, so LVS matches and the extracted core simulates with body on GNDA as before. XRSUB is computed for the stripes and the guard ring without this well.
