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

Every figure comes from one of three netlists. The schematic column is `make datasheet-runs`, schematic (the same with `--schematic`). The extracted column is `make datasheet-runs`, extracted blocks (`signoff sim signoff/mirail.toml ... --corner tt,ss_cold,ss_hot,ff_hot`), where every bench that instantiates esd_clamp, esd12_clamp, reverse_diode or ground_link simulates the drawn block from its extraction. The model column is the behavioural model of that same run's model bench, fitted at the corner and compared with the transistors. The level shifter is not part of the IP and stays schematic in every column, and the loop benches keep the schematic blocks, because they break the loop at the gate of Mn.

### VDDA

| figure | limit | corner | schematic | extracted | model |
|---|---|---|---|---|---|
| Peak VDDA-GNDA, +2 kV HBM, 2 us record (V) | at most 5.0 | tt | 2.83 | 2.96 | 2.95 |
|  |  | ss_cold | 2.67 | 2.85 | 2.84 |
|  |  | ss_hot | 3.5 | 3.61 | 3.59 |
|  |  | ff_hot | 3.19 | 3.27 | 3.27 |
| Clamp current at the stress-current peak (A) | at least 1.2 | tt | 1.28 | 1.28 | 1.28 |
|  |  | ss_cold | 1.28 | 1.28 | 1.28 |
|  |  | ss_hot | 1.28 | 1.28 | 1.28 |
|  |  | ff_hot | 1.28 | 1.28 | 1.28 |
| Highest rail after 0.5 us, unpowered stress (V) |  | tt | 0.932 | 0.944 | 1.32 |
|  |  | ss_cold | 1.02 | 1.03 | 1.72 |
|  |  | ss_hot | 1 | 1.02 | 1.51 |
|  |  | ff_hot | 0.84 | 0.857 | 0.892 |
| Clamp current on the 0.1 ms ramp to 3.6 V (uA) | at most 20 | tt | 1.18 | 1.39 | 0.434 |
|  |  | ss_cold | 1.43 | 1.68 | 0.396 |
|  |  | ss_hot | 1.03 | 1.32 | 0.433 |
|  |  | ff_hot | 2.93 | 3.37 | 6.09 |
| Clamp current on the 1 ms ramp to 3.6 V (uA) | at most 20 (model) | tt | not simulated | not simulated | 0.0444 |
|  |  | ss_cold | not simulated | not simulated | 0.0397 |
|  |  | ss_hot | not simulated | not simulated | 0.065 |
|  |  | ff_hot | not simulated | not simulated | 2.1 |
| Clamp current from 10 us after a powered stress (uA) | at most 20 | tt | 0.00178 | 0.00209 | 0.00154 |
|  |  | ss_cold | 0.000276 | 0.000314 | 0.000181 |
|  |  | ss_hot | 0.0491 | 0.0491 | 0.0248 |
|  |  | ff_hot | 0.715 | 0.715 | 1.85 |
| Standby current at the corner (uA) | at most 1 (tt, 3.3 V, 27 C), 5 (ff_hot, 3.3 V) | tt | 0.000839 | 0.000852 | not modelled |
|  |  | ss_cold | 4.25e-05 | 4.47e-05 | not modelled |
|  |  | ss_hot | 0.0437 | 0.0437 | not modelled |
|  |  | ff_hot | 0.632 | 0.632 | not modelled |
| Level-shifter oxide, +2 kV VDDA to GNDD (V) | at most 8.0 | tt | 6.31 | 6.45 | 6.13 |
|  |  | ss_cold | 6.41 | 6.6 | 6.3 |
|  |  | ss_hot | 6.55 | 6.64 | 6.27 |
|  |  | ff_hot | 6.19 | 6.26 | 5.93 |
| Ground-link current at 0.3 V offset (uA) | at most 2 (ff_hot) | tt | 0.00203 | 0.00203 | not modelled |
|  |  | ss_cold | 8.04e-07 | 8e-07 | not modelled |
|  |  | ss_hot | 0.425 | 0.425 | not modelled |
|  |  | ff_hot | 1.8 | 1.8 | not modelled |
| Loop phase margin, 30 mA and 300 mA of stress tail current, no supply, worst over det and tail (deg) | at least 45 | tt | 49.5 | 49.5 | not modelled |
|  |  | ss_cold | 49 | 49 | not modelled |
|  |  | ss_hot | 53.1 | 53.1 | not modelled |
|  |  | ff_hot | 51.1 | 51.1 | not modelled |
| Powered 2 kV peak behind 1 uH (V) | at most 5.0 (project) | tt | 6.14 | 6.38 | 6.42 |
|  |  | ss_cold | 6.36 | 6.64 | 6.87 |
|  |  | ss_hot | 6.58 | 6.8 | 6.62 |
|  |  | ff_hot | 6.02 | 6.21 | 6.35 |
| Switch-on in 10 ns: clamp release (us) |  | tt | 6.15 | 6.06 | 5.65 |
|  |  | ss_cold | 4.53 | 4.47 | 4.13 |
|  |  | ss_hot | 4.57 | 4.52 | 4.41 |
|  |  | ff_hot | 8.78 | 8.69 | 10.2 |

The ramp and recovery rows are taken at 3.6 V. The standby row's limit applies at tt and ff_hot, and the link's at ff_hot. The model gives no standby or link leakage figure of its own, and it leaves out the loop's small-signal dynamics. Fed from a supply through 1 ohm instead, as on a powered chip whose clamp fires, the VDDA loop at 300 mA has less than 45 deg of margin at ss_cold and ss_hot.

The main curve is the 2 kV stress at the four corners, with the model at tt dashed:

![+2 kV HBM at the corners](datasheet_hbm.png)

On a power-on ramp the clamp current peaks where VDDA passes 0.6 to 1.1 V and the chain has little gain:

![power-on ramp](datasheet_ramp.png)

### VDDD

The specification sets no limit for the 1.2 V domain. The thin-oxide limit of 2.9 V keeps the specification's ratio of 8.0 V to VDDA's 3.6 V on VDDD's 1.32 V, and the other limits repeat the VDDA ones. The model's VDDD figures come from the same model bench, whose stress runs hbm_vddd_gndd on the model and on the transistors.

| figure | limit | corner | schematic | extracted | model |
|---|---|---|---|---|---|
| Peak VDDD-GNDD, +2 kV HBM, 2 us record (V) |  | tt | 2.45 | 2.59 | 2.58 |
|  |  | ss_cold | 2.3 | 2.45 | 2.45 |
|  |  | ss_hot | 3.03 | 3.14 | 3.13 |
|  |  | ff_hot | 2.79 | 2.88 | 2.89 |
| Worst thin oxide, +2 kV VDDD to GNDD (V) | at most 2.9 | tt | 1.8 | 1.94 | not modelled |
|  |  | ss_cold | 1.8 | 1.96 | not modelled |
|  |  | ss_hot | 2.16 | 2.27 | not modelled |
|  |  | ff_hot | 1.92 | 2.01 | not modelled |
| Clamp current at the stress-current peak (A) | at least 1.2 | tt | 1.29 | 1.29 | 1.29 |
|  |  | ss_cold | 1.29 | 1.29 | 1.29 |
|  |  | ss_hot | 1.29 | 1.29 | 1.29 |
|  |  | ff_hot | 1.29 | 1.29 | 1.29 |
| Peak VDDD-GNDD, -2 kV HBM (V) |  | tt | -1.59 | -1.59 | -1.58 |
|  |  | ss_cold | -1.5 | -1.49 | -1.48 |
|  |  | ss_hot | -1.73 | -1.73 | -1.72 |
|  |  | ff_hot | -1.73 | -1.72 | -1.73 |
| Clamp current on the 0.1 ms ramp to 1.32 V (uA) | at most 20 | tt | 0.323 | 0.414 | 0.185 |
|  |  | ss_cold | 0.369 | 0.46 | 0.158 |
|  |  | ss_hot | 0.391 | 0.481 | 0.274 |
|  |  | ff_hot | 7.33 | 7.48 | 5.88 |
| Clamp current on the 1 ms ramp to 1.32 V (uA) | at most 20 (model) | tt | not simulated | not simulated | 0.032 |
|  |  | ss_cold | not simulated | not simulated | 0.0162 |
|  |  | ss_hot | not simulated | not simulated | 0.132 |
|  |  | ff_hot | not simulated | not simulated | 4.93 |
| Clamp current from 10 us after a powered stress (uA) | at most 20 | tt | 0.0196 | 0.0196 | not modelled |
|  |  | ss_cold | 0.00149 | 0.00149 | not modelled |
|  |  | ss_hot | 0.141 | 0.141 | not modelled |
|  |  | ff_hot | 4.18 | 4.18 | not modelled |
| Worst thin oxide, +2 kV on a chip powered at 1.32 V behind 1 uH (V) | at most 2.9 | tt | 2.23 | 2.3 | not modelled |
|  |  | ss_cold | 2.34 | 2.41 | not modelled |
|  |  | ss_hot | 2.38 | 2.48 | not modelled |
|  |  | ff_hot | 2.07 | 2.14 | not modelled |
| Standby current at 1.2 V (uA) | at most 1 (tt) | tt | 0.0144 | 0.0144 | not modelled |
|  |  | ss_cold | 0.000789 | 0.00079 | not modelled |
|  |  | ss_hot | 0.128 | 0.128 | not modelled |
|  |  | ff_hot | 3.76 | 3.76 | not modelled |
| Standby current at 1.32 V (uA) | at most 5 (ff_hot) | tt | 0.0194 | 0.0194 | not modelled |
|  |  | ss_cold | 0.00143 | 0.00143 | not modelled |
|  |  | ss_hot | 0.141 | 0.141 | not modelled |
|  |  | ff_hot | 4.18 | 4.18 | not modelled |
| Loop phase margin, worst over det and tail (deg) | at least 45 | tt | 59.5 | 59.5 | not modelled |
|  |  | ss_cold | 59.3 | 59.3 | not modelled |
|  |  | ss_hot | 60.8 | 60.8 | not modelled |
|  |  | ff_hot | 60.4 | 60.4 | not modelled |

The thin oxide of the stress is the worst over the whole record, turn-on included, of every sg13_lv device in the level shifter and in esd12_clamp.

The VDDD pad under the +2 kV stress, at the four corners and on the model at tt. The pad sits above the rail by the 0.5 ohm bus, and the thin oxide sees the rail:

![+2 kV HBM on VDDD at the corners](datasheet_hbm_vddd.png)

## Clamp-voltage budget

A +2 kV stress from VDDA to GNDD with GNDA floating puts the clamp and the ground link in series, and the level shifter's thick oxide (7.3 nm on the NMOS, 7.5 nm on the PMOS, Process Specification section 2.16) sees nearly the whole of VDDA to GNDD at the rail. The table adds up the extracted core's clamp voltage at the rail (array wiring included) and the link's voltage at the stress-current peak of about 1.29 A, and sets the worst oxide voltage of the level shifter against the specification's 8.0 V. The drop on the 0.5 ohm VDDA bus stays on the pad side and does not reach the oxide.

| corner | VDDA-GNDA at the rail (V) | of which array wiring (V) | GNDA-GNDD, ground link (V) | sum, VDDA-GNDD at the rail (V) | bus drop, pad side (V) | worst oxide (V) | limit (V) | margin (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.37 | 0.10 | 4.37 | 6.75 | 0.64 | 6.45 | 8.0 | 1.55 |
| ss_cold | 2.54 | 0.10 | 4.44 | 6.98 | 0.64 | 6.60 | 8.0 | 1.40 |
| ss_hot | 2.74 | 0.10 | 4.20 | 6.94 | 0.64 | 6.64 | 8.0 | 1.36 |
| ff_hot | 2.41 | 0.10 | 4.15 | 6.56 | 0.64 | 6.26 | 8.0 | 1.74 |

The link holds about 4 V of the sum. Its own budget of 3.5 V is not met with the kit's junction model, and the margin is kept because the clamp holds well under the 3.8 V that the plan allowed for it.

## Thin-oxide budget

On VDDD the thin oxide of the level shifter's input and of esd12_clamp's own chain sits on the rail. The table takes esd12_clamp alone on its rail, with the 0.5 ohm bus, the 20 pF of decoupling and 40 mohm of array wiring on each side (`make datasheet-runs`, esd12_clamp's own configuration (`signoff sim signoff/esd12_clamp.toml hbm_vddd_clamp --corner tt,ss_cold,ss_hot,ff_hot`), extracted core), and sets the rail's peak, which carries the clamp's voltage at its pins and the wiring's drop at the stress-current peak, against the 2.9 V row. The worst thin oxide of the whole-chip stress, with the reverse diode, the link and the level shifter (hbm_vddd_gndd, extracted column above), stands beside it.

| corner | clamp current at the peak (A) | esd12_clamp at its pins (V) | array wiring, both sides (V) | VDDD rail (V) | worst thin oxide, hbm_vddd_gndd (V) | limit (V) | margin of the rail (V) |
|---|---|---|---|---|---|---|---|
| tt | 1.287 | 1.838 | 0.103 | 1.941 | 1.94 | 2.9 | 0.96 |
| ss_cold | 1.287 | 1.880 | 0.103 | 1.959 | 1.96 | 2.9 | 0.94 |
| ss_hot | 1.286 | 2.134 | 0.103 | 2.272 | 2.27 | 2.9 | 0.63 |
| ff_hot | 1.286 | 1.876 | 0.103 | 2.014 | 2.01 | 2.9 | 0.89 |

## Powered stress and hot-plug

With the chip powered at 3.6 V through 1 ohm, the detector sits at the supply and the clamp fires only once the pad passes it by the first stage's margin. Behind a 1 uH supply lead, which cannot follow a 10 ns edge, the clamp takes the stress alone, and the powered peak exceeds the unpowered one at every corner. It misses the 5.0 V the project asks of it, and the datasheet's users should take it as the peak of a stress on a powered chip:

| corner | unpowered peak (V) | powered, stiff supply (V) | powered, 1 uH lead (V) | turn-on behind the lead (ns) |
|---|---|---|---|---|
| tt | 2.96 | 4.88 | 6.38 | 1.55 |
| ss_cold | 2.85 | 4.88 | 6.64 | 1.52 |
| ss_hot | 3.61 | 4.88 | 6.8 | 1.61 |
| ff_hot | 3.27 | 4.85 | 6.21 | 1.56 |

A supply switched on in 10 ns is an edge that the detector reads as a stress, so it fires the clamp. The rail then sags under the clamp's current, and the clamp releases only once det has charged past the first stage's switching point. For several microseconds it draws most of an ampere from the supply (recovery bench, stiff copy behind 1 ohm, extracted core). The supply and its current limit must be sized for this, or the supply must rise as slowly as the 0.1 ms ramp, which the clamp ignores (results table):

| corner | clamp current, first 1 us (A) | release (us) | release, model (us) |
|---|---|---|---|
| tt | 1.02 | 6.06 | 5.65 |
| ss_cold | 1.06 | 4.47 | 4.13 |
| ss_hot | 0.829 | 4.52 | 4.41 |
| ff_hot | 0.924 | 8.69 | 10.2 |

![switch-on and powered stress](datasheet_recovery.png)

## Behavioural model

The Verilog-A model under model/ has one module a block, and esd12_clamp takes the same modules as esd_clamp with cards of its own: the detector as its RC, the chain as a smooth switch on det against the first stage's switching point with a first-order lag and Mp and inv3's NMOS as its output, Mn as a drain current law in gate, drain and body voltage with its junctions and capacitances, Mb's drive into the spreading resistance, the ground link as the channel and junction laws of its two strings, and the level shifter as the nodes that set its worst oxide voltage. The model bench (`python3 -m mirail.model.bench`, run by signoff at every corner) fits every parameter afresh from block runs at that corner. What needs a driven gate or body comes from the schematic blocks. The detector's RC, the chain's lag and Mn's current along its own operating path come from the extracted core. The body term is switched off against the extracted core, which has no body lift, and checked against the schematic core in the body-term row below.

| clamp | parameter | what | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|---|
| esd_clamp | k | first-stage ratio at the corner supply | 0.765 | 0.709 | 0.736 | 0.822 |
|  | R (kohm) | detector resistor | 149 | 133 | 137 | 166 |
|  | C (pF) | detector capacitor | 10.1 | 9.08 | 9.08 | 11.1 |
|  | tau (ns) | chain lag | 0.571 | 0.521 | 1.22 | 0.684 |
|  | Mn scale | current scale on the extracted path | 1.02 | 1 | 1.01 | 1.04 |
|  | Mn path error (%) | rms along the extracted path | 1.94 | 2.33 | 1.79 | 1.76 |
|  | body term (%) | model with Mb against the schematic core, peak | 1.35 | 0.655 | 0.712 | 0.48 |
|  | peak error (%) | model against the transistors, +2 kV, row model_agreement | 0.418 | 0.246 | 0.371 | 0.00148 |
| esd12_clamp | k | first-stage ratio at the corner supply | 0.574 | 0.507 | 0.514 | 0.66 |
|  | R (kohm) | detector resistor | 149 | 133 | 137 | 159 |
|  | C (pF) | detector capacitor | 10.1 | 9.07 | 9.09 | 11.6 |
|  | tau (ns) | chain lag | 0.01 | 0.01 | 0.01 | 0.01 |
|  | Mn scale | current scale on the extracted path | 1.04 | 1.01 | 1.03 | 1.03 |
|  | Mn path error (%) | rms along the extracted path | 2 | 2.09 | 1.82 | 1.47 |
|  | body term (%) | model with Mb against the schematic core, peak | 0.53 | 0.806 | 0.887 | 0.23 |
|  | peak error (%) | model against the transistors, +2 kV, row model_vddd_agreement | 0.38 | 0.111 | 0.302 | 0.262 |

The model runs what the transistors cannot afford in CI: 1 ms power-on ramps, and the whole-chip matrix at every corner beside the transistors. Its 0.1 ms ramp current is 0.24 to 1.81 times the transistors' over both clamps and the four corners, and the ratio stands beside each 1 ms figure below. The 1 ms figure can be trusted to that factor and no closer, since the model's ramp current departs from the transistors' for the reasons under the limits of the models below. Each clamp's worst 1 ms figure divided by its own lowest ratio is at most 14 uA, against the 20 uA of the rows model_ramp_1ms and model_vddd_ramp_1ms.

| clamp | corner | 1 ms, model (uA) | model / transistors at 0.1 ms | 0.1 ms, model (uA) | 0.1 ms, transistors in the model bench (uA) | 0.1 ms, ramp bench (uA) |
|---|---|---|---|---|---|---|
| esd_clamp | tt | 0.0444 | 0.313 | 0.434 | 1.39 | 1.39 |
|  | ss_cold | 0.0397 | 0.236 | 0.396 | 1.68 | 1.68 |
|  | ss_hot | 0.065 | 0.327 | 0.433 | 1.32 | 1.32 |
|  | ff_hot | 2.1 | 1.81 | 6.09 | 3.37 | 3.37 |
| esd12_clamp | tt | 0.032 | 0.447 | 0.185 | 0.414 | 0.414 |
|  | ss_cold | 0.0162 | 0.344 | 0.158 | 0.46 | 0.46 |
|  | ss_hot | 0.132 | 0.569 | 0.274 | 0.481 | 0.481 |
|  | ff_hot | 4.93 | 0.785 | 5.88 | 7.48 | 7.48 |

## Whole-chip matrix

With two clamps and the link, every pair of the four pads is a stress case, at +2 kV and -2 kV with every other pad floating. A stress between the supplies crosses one clamp forward, the link and the other clamp's reverse diode. Each case prints its peak at the zapped pad, the current in each clamp, each reverse diode and the link at their peaks, and the worst thick- and thin-oxide voltage of the level shifter and of esd12_clamp over the whole record (matrix bench, extracted column of `make datasheet-runs`, extracted blocks (`signoff sim signoff/mirail.toml ... --corner tt,ss_cold,ss_hot,ff_hot`)). The limits are 8.0 V of thick oxide in every case, 7.0 V in the eight cases that cross the link, and 2.9 V of thin oxide.

**tt**

| case | peak (V) | VDDA clamp (A) | VDDD clamp (A) | VDDA diode (A) | VDDD diode (A) | link (A) | thick oxide (V) | thin oxide (V) |
|---|---|---|---|---|---|---|---|---|
| VDDA to GNDA, +2 kV | 2.96 | 1.29 | -7.54e-08 | -0.000326 | -9.48e-10 | -3.11e-06 | 2.22 | 0.273 |
| VDDA to GNDA, -2 kV | -1.59 | -0.0953 | -1.46e-08 | -1.22 | -1.81e-10 | 9.64e-07 | 0.787 | 0.0343 |
| VDDA to GNDD, +2 kV | 7.33 | 1.29 | 1.09e-05 | -0.000328 | 1.36e-07 | 1.29 | 6.45 | 0.45 |
| VDDA to GNDD, -2 kV | -5.96 | -0.0952 | -5.09e-07 | -1.22 | -6.35e-09 | -1.29 | 4.37 | 0.495 |
| GNDA to GNDD, +2 kV | 4.38 | -1.52e-07 | 1.04e-05 | -2.63e-09 | 1.3e-07 | 1.29 | 4.37 | 0.45 |
| GNDA to GNDD, -2 kV | -4.38 | -1.45e-07 | -5.44e-07 | -2.62e-09 | -6.77e-09 | -1.29 | 4.37 | 0.495 |
| VDDD to GNDD, +2 kV | 2.59 | 4.16e-07 | 1.29 | 7.62e-09 | 0.000251 | 8.84e-05 | 1.94 | 1.94 |
| VDDD to GNDD, -2 kV | -1.59 | -9.68e-09 | -0.149 | -1.71e-10 | -1.21 | -2.11e-06 | 0.761 | 0.944 |
| VDDD to GNDA, +2 kV | 6.95 | 4.82e-07 | 1.29 | 8.82e-09 | 0.00025 | -1.29 | 6.31 | 1.98 |
| VDDD to GNDA, -2 kV | -5.96 | -1.56e-07 | -0.149 | -2.67e-09 | -1.21 | 1.29 | 4.55 | 1.14 |
| VDDA to VDDD, +2 kV | 8.91 | 1.29 | -0.149 | -0.000328 | -1.2 | 1.28 | 6.71 | 1.15 |
| VDDA to VDDD, -2 kV | -8.53 | -0.0951 | 1.29 | -1.22 | 0.000249 | -1.28 | 6.31 | 1.98 |

**ss_cold**

| case | peak (V) | VDDA clamp (A) | VDDD clamp (A) | VDDA diode (A) | VDDD diode (A) | link (A) | thick oxide (V) | thin oxide (V) |
|---|---|---|---|---|---|---|---|---|
| VDDA to GNDA, +2 kV | 2.85 | 1.29 | -1.14e-07 | -0.0004 | -1.34e-09 | -3.6e-06 | 2.27 | 0.335 |
| VDDA to GNDA, -2 kV | -1.49 | -0.133 | -2.03e-08 | -1.21 | -2.36e-10 | 1.17e-06 | 0.85 | 0.0304 |
| VDDA to GNDD, +2 kV | 7.28 | 1.29 | 1.3e-05 | -0.000404 | 1.51e-07 | 1.29 | 6.6 | 0.542 |
| VDDA to GNDD, -2 kV | -5.93 | -0.133 | -4.85e-07 | -1.21 | -5.61e-09 | -1.29 | 4.44 | 0.58 |
| GNDA to GNDD, +2 kV | 4.44 | -1.83e-07 | 1.22e-05 | -2.96e-09 | 1.43e-07 | 1.29 | 4.44 | 0.541 |
| GNDA to GNDD, -2 kV | -4.44 | -2.57e-07 | -5.89e-07 | -4.4e-09 | -6.9e-09 | -1.29 | 4.44 | 0.579 |
| VDDD to GNDD, +2 kV | 2.45 | -6.09e-07 | 1.29 | -1.13e-08 | -0.000274 | 0.0001 | 1.96 | 1.96 |
| VDDD to GNDD, -2 kV | -1.49 | -1.36e-08 | -0.221 | -2.24e-10 | -1.19 | -2.5e-06 | 0.879 | 0.999 |
| VDDD to GNDA, +2 kV | 6.88 | 6.17e-07 | 1.29 | 1.06e-08 | -0.000273 | -1.29 | 6.39 | 2 |
| VDDD to GNDA, -2 kV | -5.93 | -1.84e-07 | -0.221 | -3.11e-09 | -1.19 | 1.29 | 4.6 | 1.24 |
| VDDA to VDDD, +2 kV | 8.77 | 1.29 | -0.221 | -0.000403 | -1.19 | 1.28 | 6.83 | 1.26 |
| VDDA to VDDD, -2 kV | -8.37 | -0.133 | 1.29 | -1.21 | -0.000273 | -1.28 | 6.39 | 2 |

**ss_hot**

| case | peak (V) | VDDA clamp (A) | VDDD clamp (A) | VDDA diode (A) | VDDD diode (A) | link (A) | thick oxide (V) | thin oxide (V) |
|---|---|---|---|---|---|---|---|---|
| VDDA to GNDA, +2 kV | 3.61 | 1.29 | 8.52e-08 | -0.000285 | 1.08e-09 | -3.14e-06 | 2.61 | 0.262 |
| VDDA to GNDA, -2 kV | -1.73 | -0.0464 | -1.68e-08 | -1.24 | -2.25e-10 | 8.54e-07 | 0.598 | 0.0495 |
| VDDA to GNDD, +2 kV | 7.8 | 1.29 | 9.3e-06 | -0.000286 | 1.25e-07 | 1.28 | 6.64 | 0.438 |
| VDDA to GNDD, -2 kV | -5.93 | -0.0463 | -4.02e-07 | -1.24 | -5.33e-09 | -1.29 | 4.2 | 0.467 |
| GNDA to GNDD, +2 kV | 4.21 | -1.55e-07 | 8.58e-06 | -2.88e-09 | 1.15e-07 | 1.29 | 4.2 | 0.437 |
| GNDA to GNDD, -2 kV | -4.21 | -1.79e-07 | -4.47e-07 | -3.43e-09 | -5.93e-09 | -1.29 | 4.2 | 0.467 |
| VDDD to GNDD, +2 kV | 3.14 | 4.98e-07 | 1.29 | 9.8e-09 | 0.000266 | 8.67e-05 | 2.27 | 2.27 |
| VDDD to GNDD, -2 kV | -1.73 | -1.18e-08 | -0.0687 | -2.24e-10 | -1.23 | -2.31e-06 | 0.631 | 0.858 |
| VDDD to GNDA, +2 kV | 7.33 | 5.78e-07 | 1.29 | 1.13e-08 | 0.000265 | -1.29 | 6.46 | 2.31 |
| VDDD to GNDA, -2 kV | -5.92 | -1.68e-07 | -0.0686 | -3.1e-09 | -1.23 | 1.29 | 4.46 | 0.915 |
| VDDA to VDDD, +2 kV | 9.51 | 1.29 | -0.0685 | -0.000286 | -1.22 | 1.28 | 6.96 | 0.928 |
| VDDA to VDDD, -2 kV | -9.05 | -0.0463 | 1.29 | -1.24 | 0.000264 | -1.28 | 6.46 | 2.31 |

**ff_hot**

| case | peak (V) | VDDA clamp (A) | VDDD clamp (A) | VDDA diode (A) | VDDD diode (A) | link (A) | thick oxide (V) | thin oxide (V) |
|---|---|---|---|---|---|---|---|---|
| VDDA to GNDA, +2 kV | 3.27 | 1.29 | 8.54e-08 | -0.000233 | 1.06e-09 | -2.61e-06 | 2.29 | 0.139 |
| VDDA to GNDA, -2 kV | -1.73 | -0.0585 | -1.08e-08 | -1.24 | -1.47e-10 | 7.42e-07 | 0.609 | 0.0384 |
| VDDA to GNDD, +2 kV | 7.42 | 1.29 | 7.69e-06 | -0.000234 | 1.04e-07 | 1.29 | 6.26 | 0.324 |
| VDDA to GNDD, -2 kV | -5.88 | -0.0584 | -1.37e-06 | -1.23 | -1.85e-08 | -1.29 | 4.15 | 0.379 |
| GNDA to GNDD, +2 kV | 4.16 | -1.13e-07 | 7.4e-06 | -2.12e-09 | 1e-07 | 1.29 | 4.15 | 0.323 |
| GNDA to GNDD, -2 kV | -4.16 | -1.02e-07 | -1.5e-06 | -1.99e-09 | -2.03e-08 | -1.29 | 4.15 | 0.379 |
| VDDD to GNDD, +2 kV | 2.88 | 3.08e-07 | 1.29 | 6.1e-09 | 0.000229 | 7.32e-05 | 2.01 | 2.01 |
| VDDD to GNDD, -2 kV | -1.72 | -7.01e-09 | -0.0832 | -1.35e-10 | -1.22 | -1.84e-06 | 0.566 | 0.856 |
| VDDD to GNDA, +2 kV | 7.02 | 3.58e-07 | 1.29 | 7.11e-09 | 0.000229 | -1.29 | 6.16 | 2.06 |
| VDDD to GNDA, -2 kV | -5.88 | -1.24e-07 | -0.0831 | -2.33e-09 | -1.21 | 1.29 | 4.39 | 0.926 |
| VDDA to VDDD, +2 kV | 9.13 | 1.29 | -0.083 | -0.000234 | -1.21 | 1.28 | 6.51 | 0.937 |
| VDDA to VDDD, -2 kV | -8.74 | -0.0583 | 1.29 | -1.23 | 0.000228 | -1.28 | 6.16 | 2.06 |

Every case also runs on the model at the same corner, in both latch states of its level shifter, and the worse state is taken. The model's peak must stay within 10% of the transistors' and its voltage on the oxide nearest its limit within 20% in every case, by the rows model_matrix_peak and model_matrix_oxide, so that a branch the fit never saw cannot print a wrong case unnoticed.

| case | tt peak, transistors / model (V) | peak error (%) | oxide error (%) | ss_cold peak, transistors / model (V) | peak error (%) | oxide error (%) | ss_hot peak, transistors / model (V) | peak error (%) | oxide error (%) | ff_hot peak, transistors / model (V) | peak error (%) | oxide error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| VDDA to GNDA, +2 kV | 2.96 / 2.95 | 0.481 | 5.4 | 2.85 / 2.84 | 0.32 | 5.04 | 3.61 / 3.59 | 0.453 | 5.76 | 3.27 / 3.27 | 0.0834 | 5.3 |
| VDDA to GNDA, -2 kV | -1.59 / -1.58 | 0.41 | 0.789 | -1.49 / -1.49 | 0.565 | 0.738 | -1.73 / -1.73 | 0.0635 | 3.4 | -1.73 / -1.73 | 0.0404 | 2.92 |
| VDDA to GNDD, +2 kV | 7.33 / 7.31 | 0.236 | 4.94 | 7.28 / 7.27 | 0.134 | 4.58 | 7.8 / 7.78 | 0.243 | 5.55 | 7.42 / 7.41 | 0.0813 | 5.29 |
| VDDA to GNDD, -2 kV | -5.96 / -5.96 | 0.13 | 3.78 | -5.93 / -5.93 | 0.109 | 3.65 | -5.93 / -5.93 | 0.0153 | 6.26 | -5.88 / -5.88 | 0.0246 | 6.14 |
| GNDA to GNDD, +2 kV | 4.38 / 4.38 | 0.0232 | 0.0783 | 4.44 / 4.45 | 0.0481 | 0.123 | 4.21 / 4.2 | 0.00944 | 0.0878 | 4.16 / 4.16 | 0.0204 | 0.0953 |
| GNDA to GNDD, -2 kV | -4.38 / -4.38 | 0.0209 | 0.0819 | -4.44 / -4.45 | 0.0486 | 0.143 | -4.21 / -4.2 | 0.0038 | 0.103 | -4.16 / -4.16 | 0.015 | 0.103 |
| VDDD to GNDD, +2 kV | 2.59 / 2.58 | 0.38 | 0.359 | 2.45 / 2.45 | 0.112 | 0.00129 | 3.14 / 3.13 | 0.302 | 0.273 | 2.88 / 2.89 | 0.262 | 0.522 |
| VDDD to GNDD, -2 kV | -1.59 / -1.58 | 0.619 | 0.988 | -1.49 / -1.48 | 0.91 | 1.32 | -1.73 / -1.72 | 0.119 | 0.181 | -1.72 / -1.73 | 0.201 | 0.456 |
| VDDD to GNDA, +2 kV | 6.95 / 6.94 | 0.168 | 0.165 | 6.88 / 6.88 | 0.0197 | 0.00523 | 7.33 / 7.31 | 0.163 | 0.157 | 7.02 / 7.03 | 0.0839 | 0.12 |
| VDDD to GNDA, -2 kV | -5.96 / -5.95 | 0.185 | 0.296 | -5.93 / -5.92 | 0.185 | 0.227 | -5.92 / -5.92 | 0.0405 | 0.629 | -5.88 / -5.88 | 0.0395 | 0.349 |
| VDDA to VDDD, +2 kV | 8.91 / 8.89 | 0.296 | 6.18 | 8.77 / 8.74 | 0.28 | 5.64 | 9.51 / 9.49 | 0.246 | 6.94 | 9.13 / 9.14 | 0.0115 | 6.58 |
| VDDA to VDDD, -2 kV | -8.53 / -8.51 | 0.226 | 2.36 | -8.37 / -8.36 | 0.126 | 2.38 | -9.05 / -9.03 | 0.142 | 3.72 | -8.74 / -8.75 | 0.0778 | 4.08 |

## Area and placement

Every block is drawn by a short script under layout/ on the kit's PCells (`make gds`), clean in the kit's DRC and LVS, and extracted by Magic with capacitance only. The sizes are the top cells' bounding boxes in build/gds:

| block | width (um) | height (um) | area (um2) |
|---|---|---|---|
| esd_clamp | 230.2 | 152.9 | 35202 |
| esd12_clamp | 255.1 | 152.9 | 39009 |
| ground_link | 562.4 | 527.2 | 296530 |
| reverse_diode | 54.9 | 37.7 | 2069 |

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

A ground offset does not drive the link alone. The substrate is tied to GNDA on one side of the chip and to GNDD on the other, so the same offset also drives current through the substrate between the two grounds' taps, and the link's own n-wells sit in that substrate. The leakage row counts the link's devices, as the specification words it. The glink bench adds each drawn well's junction to the substrate, from the kit's n-well-to-substrate diode at the well's area and perimeter measured from the GDS, at +0.3 V of offset with the substrate at GNDA and then at GNDD (extracted column of `make datasheet-runs`, extracted blocks (`signoff sim signoff/mirail.toml ... --corner tt,ss_cold,ss_hot,ff_hot`); a positive figure is forward current into the well):

| corner | substrate at | well A1 (uA) | well A2 (uA) | well B1 (uA) | well B2 (uA) | four wells (uA) | link devices, +0.3 V (uA) |
|---|---|---|---|---|---|---|---|
| tt | GNDA | 0 | 0.00378 | 1.25 | 0.00378 | 1.26 | 0.00203 |
|  | GNDD | -1.18e-05 | -1.15e-05 | -3.66e-14 | -1.16e-05 | -3.48e-05 | 0.00203 |
| ss_cold | GNDA | 6.95e-10 | 8.29e-07 | 7.32e-05 | 1.39e-09 | 7.41e-05 | 8e-07 |
|  | GNDD | -3e-07 | -1.5e-07 | -1.54e-16 | -1.5e-07 | -6e-07 | 8e-07 |
| ss_hot | GNDA | 1.57e-06 | 81 | 6.48e+03 | 81 | 6.64e+03 | 0.425 |
|  | GNDD | -1.03 | -1.02 | -6.9e-07 | -1.02 | -3.07 | 0.425 |
| ff_hot | GNDA | 3.15e-06 | 81 | 6.47e+03 | 81 | 6.64e+03 | 1.8 |
|  | GNDD | -1.03 | -1.02 | -2.92e-06 | -1.02 | -3.07 | 1.8 |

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
