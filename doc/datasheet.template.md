<!-- doc/datasheet.md is generated from doc/datasheet.template.md by make datasheet (python3 -m mirail.datasheet); edit the template. -->
# mirail datasheet

mirail is a whole-chip ESD power-rail clamp for IHP SG13G2. It protects a chip with a 3.3 V analog domain (VDDA, GNDA) and a 1.2 V digital domain (VDDD, GNDD) whose grounds are kept apart. An RC-triggered NMOS clamp with substrate triggering holds VDDA to GNDA under a 2 kV HBM stress, and two anti-parallel strings of diode-connected PMOS join GNDA and GNDD, so that a stress between the domains passes through the clamp and the link instead of through the interface. The circuit it protects in our benches is a 1.2 V to 3.3 V cross-coupled level shifter. The IP contains no logic, so it has no logic bench, synthesis flow or logic fault.

## Pins

| cell | pin | connects to |
|---|---|---|
| esd_clamp | vdda | the VDDA rail, at most 40 mohm of wiring from the clamp's drains |
| esd_clamp | gnda | the GNDA rail, at most 40 mohm of wiring from the clamp's sources |
| ground_link | gnda | the GNDA rail |
| ground_link | gndd | the GNDD rail |

The clamp draws nothing from VDDD, which needs a clamp of its own.

## Operating conditions

| quantity | range |
|---|---|
| VDDA | 3.0 to 3.6 V |
| VDDD | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| offset between GNDA and GNDD | at most 0.3 V for the link's leakage row |
| VDDA power-on ramp | 0.1 ms or slower |

The figures are given at four corners: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, short RC), ss_hot (3.0 V, 125 C, short RC) and ff_hot (3.6 V, 125 C, long RC).

## Results

Every figure comes from one of three netlists. The schematic column is {{schematic_run}}. The extracted column is {{extracted_run}}, where every bench that instantiates esd_clamp simulates the drawn core from its extraction. The model column is the behavioural model of that same run's model bench, fitted at the corner and compared with the extracted core. The ground link and the level shifter are not drawn, so they are schematic in every column, and the loop bench keeps the schematic blocks, because it breaks the loop at the gate of Mn.

{{results}}

The ramp and recovery rows are taken at 3.6 V. The standby row's limit applies at tt and ff_hot, and the link's at ff_hot. The model gives no standby or link leakage figure of its own, and it leaves out the loop's small-signal dynamics.

The main curve is the 2 kV stress at the four corners, with the model at tt dashed:

![+2 kV HBM at the corners](datasheet_hbm.png)

On a power-on ramp the clamp current peaks where VDDA passes 0.6 to 1.1 V and the chain has little gain:

![power-on ramp](datasheet_ramp.png)

## Clamp-voltage budget

A +2 kV stress from VDDA to GNDD with GNDA floating puts the clamp and the ground link in series, and the level shifter's thick oxide (7.3 nm on the NMOS, 7.5 nm on the PMOS, Process Specification section 2.16) sees nearly the whole of VDDA to GNDD at the rail. The table adds up the extracted core's clamp voltage at the rail (array wiring included) and the link's voltage at the stress-current peak of about 1.29 A, and sets the worst oxide voltage of the level shifter against the specification's 8.0 V. The drop on the 0.5 ohm VDDA bus stays on the pad side and does not reach the oxide.

{{budget}}

The link holds about 4 V of the sum. Its own budget of 3.5 V is not met with the kit's junction model, and the margin is kept because the clamp holds well under the 3.8 V that the plan allowed for it.

## Powered stress and hot-plug

With the chip powered at 3.6 V through 1 ohm, the detector sits at the supply and the clamp fires only once the pad passes it by the first stage's margin. Behind a 1 uH supply lead, which cannot follow a 10 ns edge, the clamp takes the stress alone, and the powered peak exceeds the unpowered one at every corner. It misses the 5.0 V the project asks of it, and the datasheet's users should take it as the peak of a stress on a powered chip:

{{powered}}

A supply switched on in 10 ns is an edge that the detector reads as a stress, so it fires the clamp. The rail then sags under the clamp's current, and the clamp releases only once det has charged past the first stage's switching point. For several microseconds it draws most of an ampere from the supply (recovery bench, stiff copy behind 1 ohm, extracted core). The supply and its current limit must be sized for this, or the supply must rise as slowly as the 0.1 ms ramp, which the clamp ignores (results table):

{{hotplug}}

![switch-on and powered stress](datasheet_recovery.png)

## Behavioural model

The Verilog-A model under model/ has one module a block: the detector as its RC, the chain as a smooth switch on det against the first stage's switching point with a first-order lag and Mp and inv3's NMOS as its output, Mn as a drain current law in gate, drain and body voltage with its junctions and capacitances, Mb's drive into the spreading resistance, the ground link as the channel and junction laws of its two strings, and the level shifter as the nodes that set its worst oxide voltage. The model bench (`python3 -m mirail.model.bench`, run by signoff at every corner) fits every parameter afresh from block runs at that corner. What needs a driven gate or body comes from the schematic blocks. The detector's RC, the chain's lag and Mn's current along its own operating path come from the extracted core. The body term is switched off against the extracted core, which has no body lift, and checked against the schematic core in the last row below.

{{model_fit}}

The model runs what the transistors cannot afford in CI: 1 ms power-on ramps and the six-stress matrix at every corner.

{{ramps}}

In the stress matrix, every case runs on the model and on the transistors (extracted core, schematic link and level shifter) at the same corner. The model's peak must stay within {{peak_bound}}% of the transistors' and its oxide voltage within {{oxide_bound}}% in every case, by the rows model_matrix_peak and model_matrix_oxide, so that a branch the fit never saw cannot print a wrong case unnoticed.

{{matrix}}

## Area and placement

The drawn core, esd_clamp, is 230.2 um by 152.9 um (35202 um2, `make gds`). The ground link is delivered as its netlist, cells/ground_link.spice, and is not drawn.

![esd_clamp layout](esd_clamp_layout.png)

The figures assume the following around the IP:

| item | assumed |
|---|---|
| VDDA bus from pad to clamp | 0.5 ohm |
| on-chip decoupling on VDDA | 50 pF |
| on-chip decoupling on VDDD | 20 pF |
| wiring of the clamp's array | at most 40 mohm a net (drawn: 31.0 mohm vdda, 27.4 mohm gnda, measured from the GDS) |
| substrate ties | every n+ area within 20 um of one (LU.b; the core has at most 10.9 um) |

Every ohm between the clamp and the pads adds 1.29 V to the peak at 2 kV, and every 0.1 ohm in the link's connections adds 0.13 V to the clamp-voltage budget.

## Limits of the models

- The kit's MOS model has no lateral bipolar, so the substrate drive of Mb is credited only with the threshold shift and junction current of the lifted body.
- Magic merges the array's body with GNDA through the substrate, so the extracted netlist has no body lift, and the extracted figures are the ones without it. The schematic keeps the 4.37 kohm spreading resistance.
- Extraction is capacitance only. Every clamp bench carries 40 mohm of wiring resistance on each side of the array instead.
- The behavioural model is valid only at the corner it was fitted at.
- The model's chain has one lag, fitted to its fast turn-on, while the transistor chain releases slowly through its Miller capacitor. The model therefore releases the unpowered stress 0.3 to 0.6 us early, after chattering for about 0.3 us, and its rail after 0.5 us reads up to 0.7 V high (see the results table). Peaks at the stress-current peak are not affected.
- The model's ramp current leaves out the chain's transition current at low supply and reads below the transistors' at tt, ss_cold and ss_hot. At ff_hot the switch's smooth tail leaves a small current through the chain's output stage near 3.6 V, and the model reads above them.
- The model's level shifter stays in the latch state that the stress finds worse and its oxide voltage is within 15% of the transistors' in every matrix case. The split of the ground link's current between its two strings is not physical at tt and ss_cold, although their sum is.
