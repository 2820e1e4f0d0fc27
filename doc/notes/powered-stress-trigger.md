# A 2 kV stress on a powered rail peaks above Mn's drain breakdown

The recovery bench's supply is an ideal source behind 1 ohm, which takes the stress current itself, so the stress on a powered chip never fired the clamp there. A second copy of the chip in the same bench now sits behind a 1 uH lead (a metre of supply cable and a supply output stage, which cannot follow a 10 ns edge), so the 2 kV stress has to go into the chip's 50 pF of decoupling and the clamp. In that copy the pad rose to 7.53 V at tt and 7.88 V at ss_hot (schematic, the recovery deck hand-run with the fast trigger below removed), against 2.8 to 3.5 V unpowered and a 5.3 V drain breakdown of Mn.

## Cause

With the chip powered, det sits at 3.6 V. inv1's PMOS turns on only once VDDA has passed det by a PMOS threshold, and it then slews n1 against the 1 pF Miller capacitor while n2 still follows the rising rail. Meanwhile the stress current, which rises at about 0.13 A/ns, charges the 50 pF of decoupling at up to 2.5 V/ns.

## Fix

A fast trigger Mk (160 um of sg13_hv_pmos) pulls n1 to VDDA when VDDA runs ahead of fd, a copy of VDDA behind a 10 kohm and 2 pF RC of 20 ns. fd lags a slow event by millivolts, so Mk stays off in the power-up ramp, in the release and in the regulation loop. The powered peak fell to 6.14 V at tt, 6.36 V at ss_cold, 6.58 V at ss_hot and 6.02 V at ff_hot, with the clamp carrying half of the stress current 1.43 to 1.46 ns into the edge (schematic, `signoff sim signoff/mirail.toml recovery --corner tt,ss_cold,ss_hot,ff_hot --schematic`). On the extracted core the same bench gives 6.38, 6.64, 6.80 and 6.21 V (`signoff run signoff/mirail.toml`). The loop, ramp, standby and unpowered rows held. That is attempt 1 below. The 5.0 V the project asks of this peak is still missed, so the row stands in signoff/pending.

## Attempts at 5.0 V

Each attempt changed the driver only and was run on the schematic.

1. Fast trigger Mk of 160 um on a 20 ns fd, with a 455 ohm resistor in series with the Miller capacitor (taken into the cell): 6.02 to 6.58 V. Loop margin 49.0 deg worst, ramp current 2.9 uA worst, all other rows met.
2. inv2 skewed (its NMOS 120 um in place of 20 um, so n2 falls once n1 passes 0.3 VDDA), Mk 600 um and fd's capacitor 7.4 pF: 5.08 to 5.41 V (inductive copy hand-run). Mk's off-current then holds n1 up during the 0.1 ms ramp at ff_hot, so the clamp drew 92.7 uA (limit 20), and the wider inv2 and Mk load n1 so that the loop margin fell to 18.7 deg at tt and 15.3 deg at ss_cold, 300 mA.
3. As 2 with Mk's n-well on fd instead of VDDA, so that a fast edge forward-biases Mk's source junction and lowers its threshold: 4.87 V at tt, 4.97 V at ss_cold, 5.05 V at ss_hot and 4.78 V at ff_hot (`signoff sim` at the four corners). The ramp current at ff_hot was 99.8 uA, the scheme row failed there, and the loop margin was 26.4 to 43.7 deg. Halving the change (inv2's NMOS 40 um, Mk 300 um) kept the loop at 45.0 deg and the ramp at 11.3 uA but gave 5.50 V at ss_hot.

4. A trigger path apart from n1: a second Mk of 300 um with its well on fd drives a private node k (100 kohm rhigh to GNDA), k drives a 200 um NMOS that pulls n2 down, and fd's capacitor is 8.4 pF; Mk on n1 stays. The inductive copy peaked at 4.91 V at ss_hot, and the loop (48.5 deg worst), ramp (3.9 uA worst), standby and unpowered rows held at the four corners. On the stiff supply, though, the stress now fired the clamp, and each time the clamp began to release, the supply lifted the internal rail by 0.4 to 0.5 V within 2 ns, which fired the trigger again. The clamp chattered at about 1 A every 20 ns for over a microsecond (hand-run stiff copy, tt), and the recovery runs did not finish in 17 minutes, so this path was not taken.

## Why 5.0 V is out of reach in this chain

Any trigger of this chain needs about a PMOS threshold of rail rise before it conducts, and the rail reaches 4.3 V about 0.7 ns into the edge. Three stages then charge n1, n2 and the 13 pF gate of Mn, and the rail climbs another 1 V in the 0.5 ns they take. Shortening them means wider devices on n1, which become part of the regulation loop and leak into the slow power-up at ff_hot; a threshold below a PMOS threshold needs a standing bias, which the standby rows do not allow. Attempt 1 is the one that keeps every other row.
