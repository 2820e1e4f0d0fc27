# Model: one switching ratio read the ramp's lag as a stress

With a single ratio k, taken where n1 crosses half the corner supply, the model drew 18.8 uA on the 0.1 ms ramp at tt and 4.9 uA on the 1 ms ramp, both near 1.1 V of VDDA, against 1.4 uA on the transistors. The first stage switches near half the supply below 1.2 V, as it was sized to, and near 0.77 of it at 3.3 V. A constant 0.77 put the detector's lag on the wrong side of the switching point at low supply, and the chain half turned on.

The switching point is now ka vdda + kb softplus(vdda - vk), and the width grows with the supply in the same way. Both are fitted to the first stage's transfer at nine supplies from 0.6 to 3.6 V. The model's 0.1 ms ramp current fell to 0.43 uA at tt (model bench).
