# Model: the VDDD chain's lag ran to 20 ns on the extracted core

Once esd12_clamp was drawn, the model bench fitted the VDDD chain's lag against the extracted core. Its gate passes 0.5 V 0.487 ns after the 0.3 A edge at tt, later than the schematic core's 0.40 ns. The model's gate passed 0.5 V at 0.481 ns whatever the lag: in the edge deck the chain's state starts from its operating point, already on, so the gate follows Mp's drive as the rail rises and the lag never shows. Every bisection step found the gate early and raised the lag, which ended at its upper bound of 20 ns. The VDDD stress did not notice it, since it also starts from the operating point. The matrix does, because its decks start from every node at 0 V (doc/notes/model-operating-point-cold.md), so the chain's state took 20 ns to turn on. The model's +2 kV VDDD-to-GNDD case peaked at 10.8 V against the transistors' 2.59 V, and row model_matrix_peak read 317 % at tt and 251 % at ss_hot (model bench, extracted esd12_clamp).

## Fix

The fit first runs the shortest lag of its range, 10 ps. If the gate then passes the level no earlier than 0.02 ns before the netlist's time, which is the edge deck's print step, the lag is not needed and the shortest is kept. Only otherwise is the lag bisected. The VDDA chain still bisects (0.57 ns at tt). At tt the VDDD lag is 10 ps, the matrix's worst peak error is 0.62 % and its worst oxide error 6.1 %, and at ss_hot 0.45 % and 6.9 % (model bench, `signoff sim signoff/mirail.toml model`).
