# Model: no operating point for the whole chip at -40 C

With the VDDD clamp and its reverse diode in the model's chip, the +2 kV VDDA-to-GNDD matrix case found no operating point at ss_cold. Newton, gmin stepping, source stepping and the transient fallback all failed, and the HBM network's node read nan. The 1e12 ohm shunt and the 1000 Newton steps that had served the six-case chip (doc/notes/model-shifter-junctions.md) were not enough. At -40 C many of the chip's nodes are held only by junctions that pass fA at zero bias, and the failure came and went with unrelated changes: the deck converged with the input inverter's old slope, and with the input junctions off, but not with both.

## Fix

The chip is unpowered and every source is at 0 V when the stress starts, so its operating point is every node at 0 V, less the chain's state, which settles within its lag of a few ps. The model's matrix decks now start the transient from that point (`uic`) instead of solving for it, and `itl1=1000` is gone. The rshunt stays, so that no node is left without a DC path. The transistors' decks are unchanged.

Every model case then runs at all four corners, each in about 1 s. At tt the worst peak error of the twelve cases went from 1.125 % to 1.126 % and the worst oxide error from 5.96 % to 6.19 % (model bench, before and after).
