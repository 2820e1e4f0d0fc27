# Gate contacts of the thin-oxide driver rows

The first draw of esd12_clamp failed DRC with five contacts off Metal1 (Cnt.h, M1.c and M1.c1 at (98.817, 3.3), (149.237, 3.3), (98.307, 14.3) and two more), `signoff run signoff/esd12_clamp.toml --only drc,lvs`. Each was the last gate contact of a thin-oxide device at L = 0.13 um (XMN2, XMN3, XMP2, XMK, XMP3). LVS already matched.

## Cause

The shared row drawer joins the gate contacts of a device with a Metal1 bar that ended at the right edge of the last gate. A thick-oxide gate (0.4 or 0.45 um) is wider than a contact, so the bar covered it. A 0.13 um gate is narrower than the 0.16 um contact, and the bar stopped 15 nm short of the last one.

## Fix

The bar now runs to at least 0.15 um past the centre of the last gate, which leaves the thick-oxide rows of esd_clamp exactly as they were (the XOR of every layer against the earlier GDS is empty). Each thin-oxide gate also ends in a 0.3 um poly head under its contact, because the gate alone cannot enclose a contact by 0.07 um. The one thick-oxide device of the VDDD driver, the hold capacitor XMC2, gets its own ThickGateOx box, since the rest of its row is thin oxide. DRC and LVS are clean.
