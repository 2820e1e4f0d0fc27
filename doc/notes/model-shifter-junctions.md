# Model: the level shifter's outputs had no junctions

With a reverse diode beside each clamp, the -2 kV VDDA-to-GNDA stress holds VDDA at -0.86 V against GNDA. On the transistors the latch outputs cannot stay above VDDA by more than a junction, because out and outb are the p+ drains of XMPU and XMPD in the VDDA n-well. They sit near -0.25 V against GNDA during the edge. model/level_shifter.va had no junctions, so its high output stayed on its capacitive divider near -0.11 V, and the worst thick oxide (xls.xmpu, gate outb against vdda) read 0.75 V on the model against 0.61 V on the transistors at ff_hot (model bench before this change). That is 23.5 %, above the 20 % of model_matrix_oxide, and ss_hot missed too.

## Fix

The module now has four junctions. Two run from out and outb to VDDA (the latch PMOS drains in their n-well) and two from GNDA to out and outb (the latch NMOS drains in the substrate). Each one is a diffusion and a recombination term behind a series resistance, with one law for both outputs:

    I = isd (exp(vj / (nd phit)) - 1) + isr (exp(vj / (nr phit)) - 1),  v = vj + rs I

As for every other parameter, the law is fitted afresh at each corner from a block run of the schematic level shifter. Both outputs are held at 0 V with VDDD, GNDD and in at 0 V, then VDDA is swept from 0 to -1.2 V and GNDA from 0 to 1.2 V, and the current into each output is read. The fit works on the logarithm of the current from 10 pA to 100 uA. The model bench prints the run as `source ls junctions`, the parameters as fit_link_isd_p to fit_link_rs_n, and the worst error of the forward voltage between 0.1 and 10 uA, the currents of a stress edge, as fit_error_link_ls_junction_p_v and _n_v. The four-corner run of the Results section gave these fits.

| corner | PMOS rs | PMOS error at 0.1 to 10 uA | NMOS rs | NMOS error at 0.1 to 10 uA |
|---|---|---|---|---|
| tt | 11.9 kohm | 0.4 mV | 901 ohm | 2.6 mV |
| ss_cold | 11.1 kohm | 3.2 mV | 925 ohm | 3.3 mV |
| ss_hot | 11.9 kohm | 1.0 mV | 914 ohm | 2.5 mV |
| ff_hot | 11.8 kohm | 1.4 mV | 1.24 kohm | 8.0 mV |

With its gates at 0 V, the NMOS sweep also picks up a few nA of channel leakage below about 0.4 V at 125 C. The recombination term absorbs it, with nr at its bound of 6 at tt and at both hot corners. That current is three decades below the edge current, so we left it in the law rather than fit a separate term.

The Python twin that fits the stress transient (shifter_response in mirail/model/link.py) leaves the junctions out. In the +2 kV run it is fitted to, both outputs stay between GNDA and VDDA, so no junction carries more than its saturation current.

## Results

Figures are the model bench's own, the model against the transistors (extracted VDDA core, schematic level shifter and link) in the six-case matrix, before and after the junctions. Both runs are `signoff sim signoff/mirail.toml model --corner tt,ss_cold,ss_hot,ff_hot`.

| corner | VDDA to GNDA, -2 kV, oxide: model, transistors | error before | error after | worst oxide error of the six, after |
|---|---|---|---|---|
| tt | 0.814 V, 0.787 V | 10.3 % | 3.4 % | 5.2 % (VDDA to GNDA, +2 kV) |
| ss_cold | 0.881 V, 0.850 V | 5.1 % | 3.7 % | 4.9 % (VDDA to GNDA, +2 kV) |
| ss_hot | 0.614 V, 0.598 V | 20.4 % | 2.6 % | 6.4 % (VDDA to GNDD, -2 kV) |
| ff_hot | 0.624 V, 0.609 V | 23.5 % | 2.4 % | 6.3 % (VDDA to GNDD, -2 kV) |

The peak errors moved by less than 0.07 points, and the worst peak error is 0.56 % (ss_cold). model_agreement, the ramp and the recovery figures did not change.

The -2 kV VDDA-to-GNDD case rose from 4.0 % to 6.4 % at ss_hot and from 3.2 % to 6.3 % at ff_hot. GNDD lifts in and inb about 4 V above GNDA there, so on the transistors both latch NMOS are on and hold both outputs at GNDA. The model has no pull-down on its high output. That output now settles one junction above VDDA (-0.34 V against GNDA) instead of floating near -0.1 V, and the model reads 0.26 V more between the gate of XMND and outb. A pull-down on the high output would close this gap.

## Operating point at -40 C

At ss_cold the fitted junctions conduct almost nothing at zero bias, and GNDA floats in the VDDA-to-GNDD cases. The model's chip then found no operating point in 100 Newton steps, and the gmin, source-stepping and transient fallbacks failed too. The operating point is not all zeros, because the chain module's junction knee passes about 5.6 pA at zero supply (model clamp alone at ss_cold, operating point). The model bench then gave the matrix decks `itl1=1000` beside the 1e12 ohm shunt, and every model case of the six reached its operating point in Newton at all four corners. Before that change, four of the ss_cold cases had only reached it through the transient fallback. With both clamps in the chip this was no longer enough, and the model's matrix decks now start from every node at 0 V (doc/notes/model-operating-point-cold.md).
