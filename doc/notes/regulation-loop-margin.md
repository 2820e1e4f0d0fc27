# No phase margin in the regulation loop

Once det has charged part way through a stress, the rail, the three inverters and Mn regulate VDDA near det divided by the first stage's ratio. With the first driver the loop bench (det held at 1.0 V, tail current into the rail, Tian's probe at the gate of Mn) found a loop gain near 53 dB whose phase ran far ahead of what its magnitude allows, which means poles in the right half-plane. A 1 ns kick of the closed loop grew into a 1.3 V oscillation at ss_hot and 30 mA.

## Cause

The chain has no dominant pole. Its own supply current forms a second shunt path from the rail, since inv3's Mp and its pull-down are both on at mid-rail and driven from n2. The poles of n1 and n2 then cancel out of the loop gain, which stays flat to about 15 MHz and ends in a lightly damped pair at 18 to 28 MHz from the gate (13 pF) and body. Grounded capacitance on n1, n2 or the gate only made it worse.

## Fix

A 1 pF MIM capacitor from n1 to n2 splits the poles and leaves one real dominant pole near 2 MHz. The margin is 61 to 72 deg at 30 mA and 300 mA at every corner (loop bench, schematic), and the unpowered 2 kV peak moves by 7 mV. inv1 cannot slew n1 against this capacitor within a powered stress, which the fast trigger of doc/notes/powered-stress-trigger.md answers.

## Margin over the detector's range

Those figures held det at 1.0 V. During a release after switch-on det crosses the whole range in which the chain is linear, so the loop bench now sweeps det from 0.5 to 3.6 V at each tail current and keeps the worst margin. With the capacitor alone the worst was 32.4 deg at ss_hot, 30 mA and det = 1.6 V (36.7 deg at 300 mA, det = 2.0 V), where the capacitor's right half-plane zero falls inside the loop's band.

A 455 ohm rppd in series with the capacitor moves that zero out. The worst margin over the sweep is now 49.0 deg (ss_cold, 300 mA, det = 2.4 V), and 49.0 to 59.7 deg over the four corners and both tail currents (schematic, `signoff sim signoff/mirail.toml loop --corner tt,ss_cold,ss_hot,ff_hot --schematic`).

The sweep also met a false operating point: at ss_hot and 30 mA the first plain Newton iteration settled with the rail near -6 V and amperes in the array. The bench goes straight to gmin stepping (`.option noopiter`), and the post rejects any point whose rail settles below det; it leaves out only a point where Mn carries less than half of the tail and the loop gain stays below 1 at every frequency, so no loop closes through the gate, and prints how many points it judged (`gate_loop_points`).
