# Model: the chain's switch was too steep to simulate

The first model took the switch's width from the DC transfer of the whole chain, det to gate. Three inverters in a row make that transfer about 0.1 mV wide. With a first-order lag of under 1 ns, the model's regulation loop had a gain of several thousand and no dominant pole. The recovery deck on the model stopped at 2.15 us with "Timestep too small" in the stiff copy, where the clamp fired by the switch-on starts to release.

The switch's state now stands for n1, the node that the Miller capacitor makes the loop's dominant pole in the transistors. Its width comes from the first stage's own transfer, n1 against det, which is 3 to 50 mV wide. The recovery deck then runs at every corner, and the 2 kV peak did not move (model bench, tt).
