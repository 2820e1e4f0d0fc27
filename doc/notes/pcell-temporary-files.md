# Kit PCells drawn by two KLayouts at once

With the blocks drawn side by side (`make -j4 gds folded`, as CI now starts), esd_clamp's and ground_link's scripts failed at once: KLayout printed "No such file or directory: '/tmp/via_stack_code_pre.py'" and '/tmp/ntap1_code_pre.py' from the kit's PCell library, and the scripts found no device GDS to read.

## Cause

When KLayout starts, the kit's PCell library preprocesses each of its modules into a file of a fixed name in the temporary folder, imports it and deletes it. Two KLayouts that start together write and delete the same files, and one of them finds its file gone.

## Fix

`make_devices` in layout/drawing.py runs KLayout with a temporary folder of its own (TMPDIR), removed afterwards. The drawn GDS files are unchanged.
