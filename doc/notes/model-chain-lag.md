# Model: one lag for the chain releases early and chatters

The model's chain has one first-order lag, fitted so that the gate passes 1 V at the same time after a 0.3 A edge as on the extracted core (0.5 to 1.1 ns). The transistor chain turns on that fast, but it releases through the Miller capacitor. With det stepped past the switching point and the array on the gate, the schematic driver takes 0.40 us at 3 V and 1.6 us at 0.7 V to bring the gate down to half. So the model releases the unpowered stress at 0.85 to 1.07 us instead of 1.35 to 1.48 us, after chattering for about 0.3 us at every corner, and the rail then rises to 0.89 to 1.73 V on the charge left, against 0.86 to 1.03 V on the transistors (model bench, four corners). The peaks at the current peak, the matrix and the switch-on release are not affected.

Three fixes were tried and taken out again.

1. Output stage driven through n2, with n2 at (1 - on) times the supply, so that Mp's current falls off exponentially in the switch's tail. The recovery deck stopped with "Timestep too small" at tt, ss_cold and ff_hot, and the powered peak rose to 13.4 V at ss_hot.
2. A second, slower lag for a falling switch, ta + tb / (vdda - tv), fitted to the driver's release delay at eight supplies (1.6% worst). Blended with the fast lag by the sign of s - on, it made the model stiff. The matrix deck stopped with "Timestep too small" at 1.5 us (tt, ss_hot, ff_hot), also with a wider blend in the logarithm of the rate.

3. A state for n1 that moves at the Miller pace, ta + tb / (vdda - tv), except on a large turn-on (s more than 0.3 above the state), where it takes the fast lag, and inv2 as a steep transfer (3 mV wide at tt) from that state to the output stage, fitted to the chain's transfer. The unpowered stress then released at 1.5 us with the rail near 0.8 V, as on the transistors. But written with the output as a voltage, the 2 kV deck broke down at 1.71 us with the gate swinging between -45 and 92 V in collapsed steps, and written as a current it made no progress for 17 minutes of CPU time before it was stopped.

The limit is stated in the datasheet. A lag that follows the Miller capacitor's slew in large signal and its pole in small signal would need n1 as a node of its own.
