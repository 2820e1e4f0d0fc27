# CI over its 30 minutes

Two runs of `.ci/run` on a clean clone, with an empty HOME, took 36 min 9 s and 37 min 55 s. The limit is 30 minutes. The second run was timed line by line:

| step | time |
|---|---|
| venv, drawing, extraction and folding (`make -j4 gds folded`) | 5 min 15 s, of which Magic on the link is 3 min 23 s |
| pytest | 1 min 21 s |
| esd12_clamp.toml, esd_clamp.toml | 1 min 25 s |
| ground_link.toml | 5 min 36 s, of which Magic is 3 min 40 s |
| mirail.toml, spec | 9 min 48 s, of which Magic on the link is about 4 min 30 s |
| mirail.toml, faults | 14 min 12 s |

## Cause

Two things made the run long.

First, the steps ran one after another. `make test` ran pytest and then each configuration in turn, although none of them needs another's output. signoff extracts the link again in every run that holds it, so Magic's 3 to 4 minutes on its 2.6 million cuts (ground-link-extraction-time.md) came four times in a row.

Second, the model bench ran its matrix case by case. signoff runs the three faults of mirail.toml side by side, each with `-j 2`. Under the detector-in-rhigh fault, the model bench ran two corners at a time, and each corner took 4 min. Of those 4 min, 2 min 10 s went to the model's and the transistors' matrix: 36 runs of 3 to 9 s, one after another. The matrix bench ran its 12 cases the same way, in 1 min 50 s a corner.

## Fix

- `make test` now runs pytest and every configuration side by side. Make prints each one's output whole as it ends (`-O`), and the target fails if any of them fails.
- The model bench and the matrix bench run their cases side by side, three at a time, each an ngspice of one thread (`mirail.model.spice.side_by_side`). The figures are unchanged at tt. The printed figures and the matrix log are identical, and only the order in which the model's per-case figures are printed has changed. That order came from a set; it now follows the first run.

At tt:

| bench | before | after |
|---|---|---|
| model bench's matrix | 129 s | 51 s |
| matrix bench | about 110 s | 35 s |

`.ci/run` on a clean clone of the fix, with an empty HOME, took 26 min 14 s, and 24 min 43 s on a clean clone of the commit after it. The first run was timed step by step:

| step | time |
|---|---|
| venv, drawing, extraction and folding | 4 min 51 s |
| every configuration and pytest, side by side | 21 min 20 s |
| of those, the last to end, mirail.toml | spec 11 min 11 s, faults 10 min 8 s |

Run side by side, Magic on the link took longer: 5 min 2 s in ground_link.toml. The fault's model bench still runs two corners at a time. Its ss_cold pair is the longest, because under that fault the model's recovery alone takes 118 s.
