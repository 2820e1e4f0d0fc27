# Ground link extraction taking minutes

Magic needs about 3 min 20 s to extract the drawn ground link, 3636 single-finger devices in 562 by 526 um. `make gds folded` for the whole project takes 4 min 57 s, of which the link's extraction is 200 s and its drawing and GDS measurement 65 s. Every `signoff sim` and `signoff run` that holds the link extracts it again, so a bench that instantiates it takes at least that long.

## Cause

The time goes into the cuts. Our GDS is 252 kB, because the script draws one instance cell, one via stack cell and the cuts as array references. signoff flattens the layout before Magic reads it, and the flat file (build/signoff/ground_link.extract/cells/ground_link/flat.gds) is 175 MB and holds 2.74 million shapes. All but 70,000 of them are cuts:

| layer | cuts |
|---|---|
| Cont | 369,060 |
| Via1 | 637,752 |
| Via2, Via3, Via4 | 499,200 each |
| TopVia1 | 113,200 |
| TopVia2 | 47,600 |

Magic alone on that file, `gds read` and nothing else, took 118 s. The same file with the seven cut layers removed reads in 1.5 s. The rest of the 200 s is the extraction itself.

Array references cannot shorten this, since Magic never sees them.

## Why the cuts stay

The cut count is set by the wiring budget. The GDS measurement (`python3 -m mirail.link_gds build/gds/ground_link.gds`) gives 76.7 mohm for each string against the 80 mohm that the benches carry (0.04 ohm on each side). Via2 to Via4 alone add 3.9 mohm to a string, so halving them would give 80.6 mohm and break the budget. Every cut is a fixed square in the kit's rules, so fewer but larger cuts are not an option either.

We therefore keep the drawing and accept the run time. The whole project's `make gds folded` still ends within five minutes.
