# The VDDD regulation loop had a positive DC gain

With a 3 um thin-oxide Mb (L = 0.13 um) the loop bench of the VDDD clamp failed at 300 mA: at tt with det at 1.32 V, and at ff_hot with det at 1.1 V, the loop gain broken at Mn's gate read a phase of -180 deg at 1 kHz with a magnitude near 5800. The other corners and points kept 60 deg or more.

## Cause

Mb lifted body to 0.72 V through the array's 2.9 kohm, and with the gate held the circuit then had more than one operating point: a DC sweep of the held gate from 0.90 to 0.95 V jumped the driver's output from the rail to 0.1 V within 5 mV. The body path makes a loop of its own around Mn that is unstable with the gate held, which Tian's probe reads as positive feedback. The closed loop still settled in a transient, but it was only conditionally stable, and the loop bench rightly gives no margin for that.

## Fix

Mb is 1 um at L = 0.5 um, about a sixth of the drive. The loop keeps 59.0 to 61.2 deg over det from 0.2 to 1.32 V, both tail currents and the four corners (`signoff sim signoff/mirail.toml loop_vddd --corner tt,ss_cold,ss_hot,ff_hot --schematic`), and the unpowered 2 kV rail moved by less than 15 mV.
