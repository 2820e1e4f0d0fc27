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

Every figure comes from one of three netlists. The schematic column is `make datasheet-runs`, schematic (the same with `--schematic`). The extracted column is `make datasheet-runs`, extracted core (`signoff sim signoff/mirail.toml ... --corner tt,ss_cold,ss_hot,ff_hot`), where every bench that instantiates esd_clamp simulates the drawn core from its extraction. The model column is the behavioural model of that same run's model bench, fitted at the corner and compared with the extracted core. The ground link and the level shifter are not drawn, so they are schematic in every column, and the loop bench keeps the schematic blocks, because it breaks the loop at the gate of Mn.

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
|  |  | ss_cold | 1.02 | 1.03 | 1.73 |
|  |  | ss_hot | 1 | 1.02 | 1.48 |
|  |  | ff_hot | 0.84 | 0.857 | 0.893 |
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
| Level-shifter oxide, +2 kV VDDA to GNDD (V) | at most 8.0 | tt | 5.94 | 6.12 | 5.82 |
|  |  | ss_cold | 6.07 | 6.3 | 6.02 |
|  |  | ss_hot | 6.11 | 6.23 | 5.88 |
|  |  | ff_hot | 5.76 | 5.87 | 5.57 |
| Ground-link current at 0.3 V offset (uA) | at most 2 (ff_hot) | tt | 0.00183 | 0.00183 | not modelled |
|  |  | ss_cold | 6.72e-07 | 6.72e-07 | not modelled |
|  |  | ss_hot | 0.488 | 0.488 | not modelled |
|  |  | ff_hot | 1.8 | 1.8 | not modelled |
| Loop phase margin, worst over det and tail (deg) | at least 45 | tt | 49.5 | 49.5 | not modelled |
|  |  | ss_cold | 49 | 49 | not modelled |
|  |  | ss_hot | 53.1 | 53.1 | not modelled |
|  |  | ff_hot | 51.1 | 51.1 | not modelled |
| Powered 2 kV peak behind 1 uH (V) | at most 5.0 (project) | tt | 6.14 | 6.38 | 6.5 |
|  |  | ss_cold | 6.36 | 6.64 | 6.95 |
|  |  | ss_hot | 6.58 | 6.8 | 6.73 |
|  |  | ff_hot | 6.02 | 6.21 | 6.41 |
| Switch-on in 10 ns: clamp release (us) |  | tt | 6.15 | 6.06 | 5.65 |
|  |  | ss_cold | 4.53 | 4.47 | 4.13 |
|  |  | ss_hot | 4.57 | 4.52 | 4.41 |
|  |  | ff_hot | 8.78 | 8.69 | 10.2 |

The ramp and recovery rows are taken at 3.6 V. The standby row's limit applies at tt and ff_hot, and the link's at ff_hot. The model gives no standby or link leakage figure of its own, and it leaves out the loop's small-signal dynamics.

The main curve is the 2 kV stress at the four corners, with the model at tt dashed:

![+2 kV HBM at the corners](datasheet_hbm.png)

On a power-on ramp the clamp current peaks where VDDA passes 0.6 to 1.1 V and the chain has little gain:

![power-on ramp](datasheet_ramp.png)

## Clamp-voltage budget

A +2 kV stress from VDDA to GNDD with GNDA floating puts the clamp and the ground link in series, and the level shifter's thick oxide (7.3 nm on the NMOS, 7.5 nm on the PMOS, Process Specification section 2.16) sees nearly the whole of VDDA to GNDD at the rail. The table adds up the extracted core's clamp voltage at the rail (array wiring included) and the link's voltage at the stress-current peak of about 1.29 A, and sets the worst oxide voltage of the level shifter against the specification's 8.0 V. The drop on the 0.5 ohm VDDA bus stays on the pad side and does not reach the oxide.

| corner | VDDA-GNDA at the rail (V) | of which array wiring (V) | GNDA-GNDD, ground link (V) | sum, VDDA-GNDD at the rail (V) | bus drop, pad side (V) | worst oxide (V) | limit (V) | margin (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.37 | 0.10 | 4.01 | 6.39 | 0.64 | 6.12 | 8.0 | 1.88 |
| ss_cold | 2.53 | 0.10 | 4.12 | 6.65 | 0.64 | 6.30 | 8.0 | 1.70 |
| ss_hot | 2.74 | 0.10 | 3.77 | 6.51 | 0.64 | 6.23 | 8.0 | 1.77 |
| ff_hot | 2.41 | 0.10 | 3.73 | 6.14 | 0.64 | 5.87 | 8.0 | 2.13 |

The link holds about 4 V of the sum. Its own budget of 3.5 V is not met with the kit's junction model, and the margin is kept because the clamp holds well under the 3.8 V that the plan allowed for it.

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

The Verilog-A model under model/ has one module a block: the detector as its RC, the chain as a smooth switch on det against the first stage's switching point with a first-order lag and Mp and inv3's NMOS as its output, Mn as a drain current law in gate, drain and body voltage with its junctions and capacitances, Mb's drive into the spreading resistance, the ground link as the channel and junction laws of its two strings, and the level shifter as the nodes that set its worst oxide voltage. The model bench (`python3 -m mirail.model.bench`, run by signoff at every corner) fits every parameter afresh from block runs at that corner. What needs a driven gate or body comes from the schematic blocks. The detector's RC, the chain's lag and Mn's current along its own operating path come from the extracted core. The body term is switched off against the extracted core, which has no body lift, and checked against the schematic core in the last row below.

| parameter | what | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| k | first-stage ratio at the corner supply | 0.765 | 0.709 | 0.736 | 0.822 |
| R (kohm) | detector resistor | 149 | 133 | 137 | 166 |
| C (pF) | detector capacitor | 10.1 | 9.08 | 9.08 | 11.1 |
| tau (ns) | chain lag | 0.523 | 0.484 | 1.11 | 0.645 |
| Mn scale | current scale on the extracted path | 1.02 | 1 | 1.01 | 1.04 |
| Mn path error (%) | rms along the extracted path | 1.94 | 2.33 | 1.79 | 1.76 |
| body term (%) | model with Mb against the schematic core, peak | 1.35 | 0.659 | 0.715 | 0.48 |
| peak error (%) | model against the extracted core, 2 kV, row model_agreement | 0.418 | 0.246 | 0.374 | 0.00151 |

The model runs what the transistors cannot afford in CI: 1 ms power-on ramps and the six-stress matrix at every corner.

| corner | 1 ms, model (uA) | 0.1 ms, model (uA) | 0.1 ms, transistors in the model bench (uA) | 0.1 ms, ramp bench (uA) |
|---|---|---|---|---|
| tt | 0.0444 | 0.434 | 1.39 | 1.39 |
| ss_cold | 0.0397 | 0.396 | 1.68 | 1.68 |
| ss_hot | 0.065 | 0.433 | 1.32 | 1.32 |
| ff_hot | 2.1 | 6.09 | 3.37 | 3.37 |

In the stress matrix, every case runs on the model and on the transistors (extracted core, schematic link and level shifter) at the same corner. The model's peak must stay within 10% of the transistors' and its oxide voltage within 20% in every case, by the rows model_matrix_peak and model_matrix_oxide, so that a branch the fit never saw cannot print a wrong case unnoticed.

**tt**

| case | peak, transistors (V) | peak, model (V) | error (%) | clamp, transistors (A) | clamp, model (A) | link, transistors (A) | link, model (A) | oxide, transistors (V) | oxide, model (V) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| VDDA to GNDA, +2 kV | 2.96 | 2.95 | 0.48 | 1.29 | 1.29 | -3.09e-06 | 0 | 2.22 | 2.11 | 5.2 |
| VDDA to GNDA, -2 kV | -4.49 | -4.3 | 4.1 | -1.29 | -1.28 | 3.57e-06 | 0 | 3.06 | 3.11 | 1.7 |
| VDDA to GNDD, +2 kV | 6.96 | 6.94 | 0.32 | 1.29 | 1.29 | 1.29 | 1.29 | 6.12 | 5.82 | 4.8 |
| VDDA to GNDD, -2 kV | -8.49 | -8.3 | 2.2 | -1.28 | -1.28 | -1.28 | -1.28 | 4.05 | 4.65 | 15 |
| GNDA to GNDD, +2 kV | 4.02 | 4.01 | 0.15 | -9.95e-08 | 1.47e-12 | 1.29 | 1.29 | 4.02 | 4.08 | 1.7 |
| GNDA to GNDD, -2 kV | -4.02 | -4.01 | 0.15 | -1.04e-07 | -9.68e-09 | -1.29 | -1.29 | 4.02 | 4.01 | 0.11 |

**ss_cold**

| case | peak, transistors (V) | peak, model (V) | error (%) | clamp, transistors (A) | clamp, model (A) | link, transistors (A) | link, model (A) | oxide, transistors (V) | oxide, model (V) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| VDDA to GNDA, +2 kV | 2.85 | 2.84 | 0.32 | 1.29 | 1.29 | -3.61e-06 | 0 | 2.27 | 2.16 | 4.9 |
| VDDA to GNDA, -2 kV | -4.26 | -3.99 | 6.4 | -1.29 | -1.28 | 3.04e-06 | 0 | 2.97 | 2.97 | 0.29 |
| VDDA to GNDD, +2 kV | 6.95 | 6.93 | 0.2 | 1.29 | 1.29 | 1.29 | 1.29 | 6.3 | 6.02 | 4.5 |
| VDDA to GNDD, -2 kV | -8.37 | -8.1 | 3.2 | -1.28 | -1.28 | -1.28 | -1.28 | 4.15 | 4.76 | 15 |
| GNDA to GNDD, +2 kV | 4.12 | 4.12 | 0.032 | -1.18e-07 | -2.48e-12 | 1.29 | 1.29 | 4.12 | 4.15 | 0.68 |
| GNDA to GNDD, -2 kV | -4.12 | -4.12 | 0.028 | -1.9e-07 | -3.97e-09 | -1.29 | -1.29 | 4.12 | 4.12 | 0.013 |

**ss_hot**

| case | peak, transistors (V) | peak, model (V) | error (%) | clamp, transistors (A) | clamp, model (A) | link, transistors (A) | link, model (A) | oxide, transistors (V) | oxide, model (V) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| VDDA to GNDA, +2 kV | 3.61 | 3.59 | 0.46 | 1.29 | 1.29 | -3.15e-06 | 0 | 2.61 | 2.45 | 5.9 |
| VDDA to GNDA, -2 kV | -5.27 | -5.18 | 1.7 | -1.28 | -1.28 | 4.78e-06 | 0 | 3.59 | 3.48 | 3 |
| VDDA to GNDD, +2 kV | 7.36 | 7.33 | 0.3 | 1.29 | 1.29 | 1.29 | 1.29 | 6.23 | 5.88 | 5.7 |
| VDDA to GNDD, -2 kV | -9.03 | -8.94 | 0.96 | -1.28 | -1.28 | -1.28 | -1.28 | 4.33 | 4.72 | 9 |
| GNDA to GNDD, +2 kV | 3.77 | 3.77 | 0.006 | -9.48e-08 | -2.83e-13 | 1.29 | 1.29 | 3.77 | 3.78 | 0.068 |
| GNDA to GNDD, -2 kV | -3.77 | -3.77 | 0.0061 | -1.01e-07 | -1.56e-10 | -1.29 | -1.29 | 3.77 | 3.77 | 0.056 |

**ff_hot**

| case | peak, transistors (V) | peak, model (V) | error (%) | clamp, transistors (A) | clamp, model (A) | link, transistors (A) | link, model (A) | oxide, transistors (V) | oxide, model (V) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| VDDA to GNDA, +2 kV | 3.27 | 3.27 | 0.034 | 1.29 | 1.29 | -2.61e-06 | 0 | 2.29 | 2.17 | 5.2 |
| VDDA to GNDA, -2 kV | -4.97 | -4.88 | 1.7 | -1.28 | -1.28 | 4.73e-06 | 0 | 3.34 | 3.35 | 0.085 |
| VDDA to GNDD, +2 kV | 6.99 | 6.98 | 0.052 | 1.29 | 1.29 | 1.29 | 1.29 | 5.87 | 5.57 | 5.1 |
| VDDA to GNDD, -2 kV | -8.68 | -8.61 | 0.9 | -1.28 | -1.28 | -1.28 | -1.28 | 4.04 | 4.51 | 12 |
| GNDA to GNDD, +2 kV | 3.74 | 3.74 | 0.0079 | -7.28e-08 | -2.2e-10 | 1.29 | 1.29 | 3.73 | 3.78 | 1.2 |
| GNDA to GNDD, -2 kV | -3.74 | -3.74 | 0.0056 | -5.84e-08 | -6.94e-09 | -1.29 | -1.29 | 3.73 | 3.74 | 0.059 |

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
