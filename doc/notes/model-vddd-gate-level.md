# Model: the VDDD chain's lag timed on the gate's plateau

The chain's lag is fitted so that the model's gate passes a level at the same time after a 0.3 A supply edge as the clamp of the netlist. For esd_clamp that level is 1 V, which its gate passes on the way to 1.29 V. We first took 1 V for esd12_clamp too. Its wider Mn carries 0.3 A with the gate near 1.02 V (schematic, tt), so 1 V lies on the plateau. The transistors' gate passed it at 0.99 ns, the model's at 4.2 ns, and the lag was driven to its lower bound with 3.2 ns of error left (model bench, tt).

## Fix

Each clamp has its own level (`gate_level` in mirail/model/clamps.py), and esd12_clamp's is 0.5 V, half the plateau, on the steep part of the rise. The transistors' gate passes it 0.40 ns after the edge at tt and 0.38 ns at ss_cold.

The lag still ends at its lower bound of 10 ps at every corner, and the model's gate passes 0.5 V 0.08 to 0.09 ns late. The chain is not the cause. Its output stage meets the driver's DC curves within 10 % from 0.6 to 2 V of supply, and with the lag at 10 ps the chain's state follows det at once. The gate is slow because the model gives Mn one gate capacitance, averaged over a gate that rises towards a drain already up, while below threshold the transistors' gate carries less charge. With the model's cgs scaled by 0.3 in the edge deck, its gate passes 0.5 V at 0.399 ns, the transistors' time (tt). The 2 kV peaks are not affected: the model's VDDD peak is within 2.4 % of the transistors' at every corner (row model_vddd_agreement).
