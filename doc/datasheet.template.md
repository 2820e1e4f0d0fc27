<!-- doc/datasheet.md is generated from doc/datasheet.template.md by make datasheet (python3 -m mirail.datasheet); edit the template. -->
# mirail datasheet

mirail is a whole-chip ESD power-rail clamp for IHP SG13G2. It protects a chip with a 3.3 V analog domain (VDDA, GNDA) and a 1.2 V digital domain (VDDD, GNDD) whose grounds are kept apart. An RC-triggered NMOS clamp with substrate triggering holds each rail to its own ground under a 2 kV HBM stress (esd_clamp on VDDA, esd12_clamp on VDDD), a reverse diode beside each clamp carries a stress from its ground to its rail, and two anti-parallel strings of diode-connected PMOS (ground_link) join GNDA and GNDD, so that a stress between the domains passes through the clamps, the diodes and the link instead of through the interface. The circuit it protects in our benches is a 1.2 V to 3.3 V cross-coupled level shifter. The IP contains no logic, so it has no logic bench, synthesis flow or logic fault. Every block of the IP is drawn.

## Pins

| cell | pin | connects to |
|---|---|---|
| esd_clamp | vdda | the VDDA rail, at most 40 mohm of wiring from the clamp's drains |
| esd_clamp | gnda | the GNDA rail, at most 40 mohm of wiring from the clamp's sources |
| esd12_clamp | vddd | the VDDD rail, at most 40 mohm of wiring from the clamp's drains |
| esd12_clamp | gndd | the GNDD rail, at most 40 mohm of wiring from the clamp's sources |
| reverse_diode | rail | VDDA beside esd_clamp, or VDDD beside esd12_clamp, at most 40 mohm away |
| reverse_diode | ground | GNDA beside esd_clamp, or GNDD beside esd12_clamp, at most 40 mohm away |
| ground_link | gnda | the GNDA rail, on a strap of its own width |
| ground_link | gndd | the GNDD rail, on a strap of its own width |

Each clamp draws nothing from the other domain. A chip takes one esd_clamp and one reverse_diode on VDDA, one esd12_clamp and one reverse_diode on VDDD, and one ground_link.

## Operating conditions

| quantity | range |
|---|---|
| VDDA | 3.0 to 3.6 V |
| VDDD | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| offset between GNDA and GNDD | at most 0.3 V for the link's leakage row |
| VDDA and VDDD power-on ramp | 0.1 ms or slower |

The figures are given at four corners: tt (3.3 V and 1.2 V, 27 C), ss_cold (3.0 V and 1.08 V, -40 C, short RC), ss_hot (3.0 V and 1.08 V, 125 C, short RC) and ff_hot (3.6 V and 1.32 V, 125 C, long RC). The VDDD ramp, recovery and standby benches run at 1.32 V, and the standby also at 1.2 V.

## Results

Every figure comes from one of three netlists. The schematic column is {{schematic_run}}. The extracted column is {{extracted_run}}, where every bench that instantiates esd_clamp, esd12_clamp, reverse_diode or ground_link simulates the drawn block from its extraction. The model column is the behavioural model of that same run's model bench, fitted at the corner and compared with the transistors. The level shifter is not part of the IP and stays schematic in every column, and the loop benches keep the schematic blocks, because they break the loop at the gate of Mn.

### VDDA

{{results}}

The ramp and recovery rows are taken at 3.6 V. The standby row's limit applies at tt and ff_hot, and the link's at ff_hot. The model gives no standby or link leakage figure of its own, and it leaves out the loop's small-signal dynamics. Fed from a supply through 1 ohm instead, as on a powered chip whose clamp fires, the VDDA loop at 300 mA has less than 45 deg of margin at ss_cold and ss_hot.

The main curve is the 2 kV stress at the four corners, with the model at tt dashed:

![+2 kV HBM at the corners](datasheet_hbm.png)

On a power-on ramp the clamp current peaks where VDDA passes 0.6 to 1.1 V and the chain has little gain:

![power-on ramp](datasheet_ramp.png)

### VDDD

The specification sets no limit for the 1.2 V domain. The thin-oxide limit of 2.9 V keeps the specification's ratio of 8.0 V to VDDA's 3.6 V on VDDD's 1.32 V, and the other limits repeat the VDDA ones. The model's VDDD figures come from the same model bench, whose stress runs hbm_vddd_gndd on the model and on the transistors.

{{results_vddd}}

The thin oxide of the stress is the worst over the whole record, turn-on included, of every sg13_lv device in the level shifter and in esd12_clamp.

The VDDD pad under the +2 kV stress, at the four corners and on the model at tt. The pad sits above the rail by the 0.5 ohm bus, and the thin oxide sees the rail:

![+2 kV HBM on VDDD at the corners](datasheet_hbm_vddd.png)

## Clamp-voltage budget

A +2 kV stress from VDDA to GNDD with GNDA floating puts the clamp and the ground link in series, and the level shifter's thick oxide (7.3 nm on the NMOS, 7.5 nm on the PMOS, Process Specification section 2.16) sees nearly the whole of VDDA to GNDD at the rail. The table adds up the extracted core's clamp voltage at the rail (array wiring included) and the link's voltage at the stress-current peak of about 1.29 A, and sets the worst oxide voltage of the level shifter against the specification's 8.0 V. The drop on the 0.5 ohm VDDA bus stays on the pad side and does not reach the oxide.

{{budget}}

The link holds about 4 V of the sum. Its own budget of 3.5 V is not met with the kit's junction model, and the margin is kept because the clamp holds well under the 3.8 V that the plan allowed for it.

## Thin-oxide budget

On VDDD the thin oxide of the level shifter's input and of esd12_clamp's own chain sits on the rail. The table takes esd12_clamp alone on its rail, with the 0.5 ohm bus, the 20 pF of decoupling and 40 mohm of array wiring on each side ({{clamp12_run}}), and sets the rail's peak, which carries the clamp's voltage at its pins and the wiring's drop at the stress-current peak, against the 2.9 V row. The worst thin oxide of the whole-chip stress, with the reverse diode, the link and the level shifter (hbm_vddd_gndd, extracted column above), stands beside it.

{{thin_budget}}

## Powered stress and hot-plug

With the chip powered at 3.6 V through 1 ohm, the detector sits at the supply and the clamp fires only once the pad passes it by the first stage's margin. Behind a 1 uH supply lead, which cannot follow a 10 ns edge, the clamp takes the stress alone, and the powered peak exceeds the unpowered one at every corner. It misses the 5.0 V the project asks of it, and the datasheet's users should take it as the peak of a stress on a powered chip:

{{powered}}

A supply switched on in 10 ns is an edge that the detector reads as a stress, so it fires the clamp. The rail then sags under the clamp's current, and the clamp releases only once det has charged past the first stage's switching point. For several microseconds it draws most of an ampere from the supply (recovery bench, stiff copy behind 1 ohm, extracted core). The supply and its current limit must be sized for this, or the supply must rise as slowly as the 0.1 ms ramp, which the clamp ignores (results table):

{{hotplug}}

![switch-on and powered stress](datasheet_recovery.png)

## Behavioural model

The Verilog-A model under model/ has one module a block, and esd12_clamp takes the same modules as esd_clamp with cards of its own: the detector as its RC, the chain as a smooth switch on det against the first stage's switching point with a first-order lag and Mp and inv3's NMOS as its output, Mn as a drain current law in gate, drain and body voltage with its junctions and capacitances, Mb's drive into the spreading resistance, the ground link as the channel and junction laws of its two strings, and the level shifter as the nodes that set its worst oxide voltage. The model bench (`python3 -m mirail.model.bench`, run by signoff at every corner) fits every parameter afresh from block runs at that corner. What needs a driven gate or body comes from the schematic blocks. The detector's RC, the chain's lag and Mn's current along its own operating path come from the extracted core. The body term is switched off against the extracted core, which has no body lift, and checked against the schematic core in the body-term row below.

{{model_fit}}

The model runs what the transistors cannot afford in CI: 1 ms power-on ramps, and the whole-chip matrix at every corner beside the transistors. Its 0.1 ms ramp current is {{ratio_low}} to {{ratio_high}} times the transistors' over both clamps and the four corners, and the ratio stands beside each 1 ms figure below. The 1 ms figure can be trusted to that factor and no closer, since the model's ramp current departs from the transistors' for the reasons under the limits of the models below. Each clamp's worst 1 ms figure divided by its own lowest ratio is at most {{ramp_bound}} uA, against the 20 uA of the rows model_ramp_1ms and model_vddd_ramp_1ms.

{{ramps}}

## Whole-chip matrix

With two clamps and the link, every pair of the four pads is a stress case, at +2 kV and -2 kV with every other pad floating. A stress between the supplies crosses one clamp forward, the link and the other clamp's reverse diode. Each case prints its peak at the zapped pad, the current in each clamp, each reverse diode and the link at their peaks, and the worst thick- and thin-oxide voltage of the level shifter and of esd12_clamp over the whole record (matrix bench, extracted column of {{extracted_run}}). The limits are 8.0 V of thick oxide in every case, 7.0 V in the eight cases that cross the link, and 2.9 V of thin oxide.

{{whole_chip}}

Every case also runs on the model at the same corner, in both latch states of its level shifter, and the worse state is taken. The model's peak must stay within {{peak_bound}}% of the transistors' and its voltage on the oxide nearest its limit within {{oxide_bound}}% in every case, by the rows model_matrix_peak and model_matrix_oxide, so that a branch the fit never saw cannot print a wrong case unnoticed.

{{matrix}}

## Area and placement

Every block is drawn by a short script under layout/ on the kit's PCells (`make gds`), clean in the kit's DRC and LVS, and extracted by Magic with capacitance only. The sizes are the top cells' bounding boxes in build/gds:

{{areas}}

![esd_clamp layout](esd_clamp_layout.png)

![esd12_clamp layout](esd12_clamp_layout.png)

![reverse_diode layout](reverse_diode_layout.png)

![ground_link layout](ground_link_layout.png)

The figures assume the following around the IP:

| item | assumed |
|---|---|
| VDDA bus from pad to clamp | 0.5 ohm |
| VDDD bus from pad to clamp | 0.5 ohm |
| on-chip decoupling on VDDA | 50 pF |
| on-chip decoupling on VDDD | 20 pF |
| wiring of each clamp's array | at most 40 mohm a net (drawn, measured from the GDS by `python3 -m mirail.gds`: esd_clamp 31.0 mohm vdda and 27.4 mohm gnda, esd12_clamp 26.7 mohm vddd and 22.2 mohm gndd) |
| wiring of each reverse diode | at most 40 mohm a side (drawn: 19.7 mohm rail, 24.6 mohm ground, `make gds`) |
| wiring of the ground link | 40 mohm on each side, which its own straps and n-well taps take up: 76.7 mohm for each string against the 80 mohm (`python3 -m mirail.link_gds`), so the chip's straps to the block add to it |
| substrate | tied to GNDA around the VDDA blocks and to GNDD around the VDDD blocks; every n+ area within 20 um of a tie (LU.b) |
| the level shifter | 20 fF on each output, an hv inverter behind each |

Every ohm between a clamp and its pads adds 1.29 V to the peak at 2 kV, and every 0.1 ohm in the link's connections adds 0.13 V to the clamp-voltage budget.

A ground offset does not drive the link alone. The substrate is tied to GNDA on one side of the chip and to GNDD on the other, so the same offset also drives current through the substrate between the two grounds' taps, and the link's own n-wells sit in that substrate. The leakage row counts the link's devices, as the specification words it. The glink bench adds each drawn well's junction to the substrate, from the kit's n-well-to-substrate diode at the well's area and perimeter measured from the GDS, at +0.3 V of offset with the substrate at GNDA and then at GNDD (extracted column of {{extracted_run}}; a positive figure is forward current into the well):

{{junctions}}

With the substrate at GNDA, the well of B1, which is tied to GNDD, is forward-biased by the whole offset, and at 125 C it carries milliamperes where the link's devices carry microamperes. With the substrate at GNDD these wells are reverse-biased, but an offset of the other sign then forward-biases the well of A1, B1's mirror on GNDA, in the same way (by the link's symmetry; the bench runs the +0.3 V offset alone), so no placement of the link avoids it for both signs. The substrate's own resistance between the two grounds' taps depends on the chip's floorplan, which the IP does not set, so this current is the integrator's to budget.

## Limits of the models

- The kit's MOS model has no lateral bipolar, so the substrate drive of Mb is credited only with the threshold shift and junction current of the lifted body.
- Magic merges each array's body with its ground through the substrate, so the extracted netlists have no body lift, and the extracted figures are the ones without it. The schematics keep the spreading resistance (4.37 kohm on VDDA, 2.9 kohm on VDDD).
- Extraction is capacitance only. Every clamp bench carries 40 mohm of wiring resistance on each side of each clamp and diode, and of the link, instead.
- Magic cannot extract the kit's diodevss_2kv cell, so the reverse diode's extraction is our own: the kit's device with Magic's wiring capacitance (mirail/diode_extraction.py).
- Neither the schematic nor a capacitance-only extraction holds the link's n-well junctions to the substrate. The glink bench prints them beside the leakage row (placement above).
- The behavioural model is valid only at the corner it was fitted at.
- The model's chain has one lag, fitted to its fast turn-on, while the transistor chain releases slowly through its Miller capacitor. The model therefore releases the unpowered stress 0.3 to 0.6 us early, after chattering for about 0.3 us, and its rail after 0.5 us reads up to 0.7 V high (see the results table). Peaks at the stress-current peak are not affected.
- The model's ramp current leaves out the chain's transition current at low supply and reads below the transistors' at tt, ss_cold and ss_hot. At ff_hot the VDDA switch's smooth tail leaves a small current through the chain's output stage near 3.6 V, and the model reads above them. The VDDD model reads below the transistors at every corner (ramp table).
- The model's level shifter holds the latch state of its card, and every matrix case runs in both states and takes the worse. The split of the ground link's current between its two strings is not physical at tt and ss_cold, although their sum is.
- The model's whole chip starts its stress transients from every node at 0 V, because at -40 C it found no operating point (doc/notes/model-operating-point-cold.md). Its VDDD chain's lag is the shortest of its range, because the gate's time after a fast edge is set by the output stage (doc/notes/model-vddd-lag-unfitted.md).
