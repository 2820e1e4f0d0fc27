# Detector capacitor larger than one MIM may be

The first drawn core failed the kit's DRC with MIM.g (at most 5625 um2 in one MIM device) on the detector capacitor, `signoff run signoff/esd_clamp.toml --only drc` on the layout. The schematic had it as one cap_cmim of 81.6 um by 81.6 um (6659 um2, 10 pF).

## Cause

The cmim PCell takes any size, and its Cmax of 8 pF is only advice, so nothing stopped the 10 pF plate until DRC. MIM.g limits the area of each MIM device, not of the capacitor.

## Fix

The detector capacitor is two cap_cmim of 81.6 um by 40.8 um (3329 um2 each) on one shared Metal5 bottom plate, with their TopMetal1 top plates joined. cells/esd_detector.spice carries the same two devices (XC1A, XC1B), so LVS and simulation agree. The area is unchanged, and the extra edge adds 6.5 fF of fringe (40 aF/um) to the 10 pF, which leaves RC within 0.1%.
