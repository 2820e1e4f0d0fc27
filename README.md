# mirail

mirail is a whole-chip ESD power-rail clamp IP on IHP SG13G2 for a family of PMICs. It protects a chip with a 3.3 V analog domain (VDDA, GNDA) and a 1.2 V digital domain (VDDD, GNDD) whose grounds are kept apart. An RC-triggered, substrate-triggered clamp holds each rail to its ground under a 2 kV HBM stress, a reverse diode beside each clamp carries a stress from its ground to its rail, two anti-parallel strings of diode-connected PMOS link GNDA and GNDD, and the cross-coupled level shifter at the digital-analog interface is the circuit we protect.

```
 VDDA pad --0.5 ohm-- vdda --+-----------+---------------------+------------------+--------------+
                             |           |                     |                  |              |
                           50 pF     esd_detector          esd_driver          esd_array     reverse_diode
                             |       rppd, cmim  --det-->  inv1 inv2 inv3 --gate--> Mn, 32 x 150 um  (diodevss_2kv)
                             |           |                 Mk (fast trigger)     |              |
                             |           |                 Mb ----body---------> body p-taps    |
                             |           |                     |                 |ptap1 4.37 kohm
 GNDA pad ------------------ gnda -------+---------------------+-----------------+--------------+
                              |
                         ground_link  (two anti-parallel strings of two hv PMOS, 0.267 mm2)
                              |
 GNDD pad ------------------ gndd -------+---------------------+-----------------+--------------+
                             |           |                     |                 |ptap1 2.9 kohm |
                           20 pF    esd12_detector        esd12_driver         esd12_array    reverse_diode
                             |       rppd, cmim  --det-->  thin-oxide chain --gate--> Mn, 48 x 150 um
                             |           |                 Mk, Mb                |              |
 VDDD pad --0.5 ohm-- vddd --+-----------+---------------------+-----------------+--------------+

 level_shifter: lv input inverter on VDDD and GNDD, hv latch on VDDA and GNDA
```

## Results

Two columns, each naming its run. Schematic: `signoff sim signoff/mirail.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot --schematic`, and for the mismatch rows 100 fixed-seed samples at tt, ss_hot and ff_hot (`make mismatch`, doc/mismatch.md). Extracted: `signoff run signoff/mirail.toml`, where every bench that instantiates esd_clamp simulates the drawn core from its extraction (capacitance only, with Magic's fingers folded back into the schematic's instances), at the four corners and with 10 mismatch samples at tt. The VDDD clamp, the reverse diodes, the ground link and the level shifter are not drawn, so they are schematic in both columns, and the loop benches keep the schematic blocks in both, because they must break the loop at the gate of Mn.

### VDDA domain, the specification's rows

| row | limit | worst, schematic | worst, extracted | bench |
|---|---|---|---|---|
| Peak VDDA-GNDA, +2 kV HBM, 2 us record | at most 5.0 V | 3.50 V, ss_hot | 3.61 V, ss_hot | hbm_vdda_gnda |
| Stretch: peak VDDA-GNDA | at most 4.5 V | 3.50 V, ss_hot | 3.61 V, ss_hot | hbm_vdda_gnda |
| Peak VDDA-GNDA under mismatch | at most 5.0 V | 3.50 V, ss_hot sample 77 of 100 | 2.97 V, tt | hbm_vdda_gnda |
| Clamp current at the stress-current peak | at least 1.2 A | 1.28 A, ff_hot | 1.28 A, ff_hot | hbm_vdda_gnda |
| Clamp current on the 0.1 ms ramp to 3.6 V | at most 20 uA | 2.93 uA, ff_hot | 3.37 uA, ff_hot | ramp |
| The same under mismatch | at most 20 uA | 3.40 uA, ff_hot sample 17 of 100 | 1.40 uA, tt | ramp |
| Clamp current from 10 us after a powered stress, worse copy | at most 20 uA | 0.71 uA, ff_hot | 0.72 uA, ff_hot | recovery |
| The same under mismatch | at most 20 uA | 0.73 uA, ff_hot sample 6 of 100 | 0.0021 uA, tt | recovery |
| Standby at 3.3 V, 27 C, typical | at most 1 uA | 0.84 nA | 0.85 nA | standby |
| Standby at 3.3 V, fast, 125 C | at most 5 uA | 0.63 uA | 0.63 uA | standby |
| Level-shifter oxide, +2 kV VDDA to GNDD | at most 8.0 V | 6.42 V, ss_hot | 6.56 V, ss_cold | hbm_vdda_gndd |
| Ground-link current at 0.3 V offset | at most 2 uA | 1.80 uA, ff_hot | 1.80 uA, ff_hot (link schematic) | glink |
| Whole circuit works, both clamps, typical | 1 | 1 | 1 | scheme |
| Whole circuit works, both clamps | 1 | 1, every corner | 1, every corner | scheme |
| Loop phase margin at 30 mA and 300 mA, det 0.5 to 3.6 V | at least 45 deg | 49.0 deg, ss_cold, 300 mA, det 2.4 V | the same (schematic blocks) | loop |
| Model against the extracted core, 2 kV peak | at most 10% | | 0.42% worst, tt (model bench) | model |
| Model against transistors, six-case stress matrix, worst case (project) | peak at most 10%, oxide at most 20% | | 0.56% peak, ss_cold; 6.4% oxide, ss_hot | model |
| Model: clamp current on the 1 ms ramp to 3.6 V (project) | at most 20 uA | | 2.1 uA, ff_hot | model |
| Model: clamp current from 10 us after a powered stress (project) | at most 20 uA | | 1.8 uA, ff_hot | model |
| Level shifter switches (project row) | 1 | 1, every corner | 1, every corner | ls_switch |
| Powered 2 kV peak, 3.6 V behind 1 uH (project, pending) | at most 5.0 V | 6.58 V, ss_hot, missed | 6.80 V, ss_hot, missed | recovery |

### VDDD domain and the whole-chip matrix, the project's rows

The specification sets no limits for the 1.2 V domain. The thin-oxide limit keeps the specification's ratio of 8.0 V to VDDA's 3.6 V on VDDD's 1.32 V, and the other limits repeat the VDDA ones. The VDDD clamp is schematic in both columns; in the extracted column the VDDA clamp of the whole-chip benches (hbm_vddd_gndd, scheme, matrix) is the drawn core.

| row | limit | worst, schematic | worst, extracted | bench |
|---|---|---|---|---|
| Thin oxide of the level shifter and esd12_clamp, +2 kV VDDD to GNDD | at most 2.9 V | 2.16 V, ss_hot | 2.16 V, ss_hot | hbm_vddd_gndd |
| The same under mismatch | at most 2.9 V | 2.16 V, ss_hot sample 81 of 100 | 1.80 V, tt | hbm_vddd_gndd |
| VDDD clamp current at the stress-current peak | at least 1.2 A | 1.29 A, ff_hot | 1.29 A, ff_hot | hbm_vddd_gndd |
| VDDD clamp current on the 0.1 ms ramp to 1.32 V | at most 20 uA | 7.33 uA, ff_hot | 7.33 uA, ff_hot | ramp_vddd |
| The same under mismatch | at most 20 uA | 9.72 uA, ff_hot sample 32 of 100 | 0.33 uA, tt | ramp_vddd |
| VDDD clamp current from 10 us after a powered stress, worse copy | at most 20 uA | 4.18 uA, ff_hot | 4.18 uA, ff_hot | recovery_vddd |
| The same under mismatch | at most 20 uA | 4.91 uA, ff_hot sample 82 of 100 | 0.021 uA, tt | recovery_vddd |
| Thin oxide of a 2 kV stress powered at 1.32 V behind 1 uH | at most 2.9 V | 2.39 V, ss_hot | 2.39 V, ss_hot | recovery_vddd |
| VDDD standby at 1.2 V, 27 C, typical | at most 1 uA | 14.4 nA | 14.4 nA | standby_vddd |
| VDDD standby at 1.32 V, fast, 125 C | at most 5 uA | 4.18 uA | 4.18 uA | standby_vddd |
| VDDD loop phase margin at 30 mA and 300 mA, det 0.2 to 1.32 V | at least 45 deg | 59.0 deg, ss_cold, 30 mA | the same (schematic blocks) | loop_vddd |
| Thick oxide, worst of the twelve matrix cases | at most 8.0 V | 6.74 V, ss_hot, +2 kV VDDA to VDDD | 6.87 V, ss_hot, the same case | matrix |
| Thick oxide, worst of the eight cases that cross the link | at most 7.0 V | 6.74 V, ss_hot | 6.87 V, ss_hot | matrix |
| Thin oxide, worst of the twelve matrix cases | at most 2.9 V | 2.21 V, ss_hot, +2 kV VDDD to GNDA | 2.21 V, ss_hot, the same case | matrix |

The drawn core's own configuration, `signoff run signoff/esd_clamp.toml`, runs the kit's DRC and LVS, the extraction and the locked 2 kV peak on the extracted core (2.85 to 3.61 V over the four corners) and ends SIGNOFF PASS. `signoff run signoff/mirail.toml` ends SIGNOFF PASS: every row is met at every corner and the three planted circuit faults are caught. What stays open is the project's own list in `signoff/pending`: the powered 2 kV peak on VDDA against the project's 5.0 V and two budgets of the plan. The datasheet, [doc/datasheet.md](doc/datasheet.md), covers the VDDA domain, with every figure at every corner in schematic, extracted and model columns, the clamp-voltage budget, the powered stress and hot-plug; its link and level-shifter figures date from the earlier ground link (2200 instances a device) and were not rerun.

Other figures the benches print: the VDDA clamp takes half the stress current 1.41 to 1.45 ns into the edge (extracted; 1.26 to 1.35 ns schematic), the unpowered stress releases at 1.35 to 1.48 us with 0.1 to 0.2 mA left, and the rail stays below 1.03 V after 0.5 us (extracted). With the supply switched on in 10 ns the clamp fires and releases 4.5 to 8.7 us later (extracted). The VDDD clamp takes half the stress current 0.63 to 0.64 ns into an unpowered edge, at a rail of 1.00 to 1.28 V, and 0.56 to 0.60 ns into a powered one; its pad peaks at 2.30 to 3.03 V, and at -1.46 to -1.66 V under -2 kV, where the reverse diode carries 1.24 to 1.27 A (schematic VDDD clamp). The ground link holds 4.41 V at 1.29 A (ss_cold, glink, schematic). Each block's benches ran once at nine further crossings of the ranges (doc/crossings.md, `make crossings`, schematic); the only misses are the VDDD standby's 1 uA limit at 27 C, typical, judged at three hot crossings, where the clamp draws 1.20 to 3.76 uA against the 5 uA limit that holds at 125 C.

The datasheet's main curve is the 2 kV stress at tt (extracted core, `make hbm`):

![+2 kV HBM at tt](doc/hbm_vdda_gnda_tt.png)

The drawn core, esd_clamp, is 230.2 um by 152.9 um, 35202 um2 (`make gds`, which also writes this picture): Mn's rows inside the body taps, an inner n-well ring, the GNDA guard ring and the outer VDDA ring on the left; the detector's and driver's MIMs, the driver's rows and the resistors on the right; VDDA and GNDA on TopMetal1 bars.

![esd_clamp layout](doc/esd_clamp_layout.png)

Measured from the GDS by `python3 -m mirail.gds build/gds/esd_clamp.gds` with the kit's largest contact and via resistances: the array's vdda wiring is 31.0 mohm and its gnda wiring 27.4 mohm (the benches carry 40 mohm a net), n+ lies at most 10.9 um from a substrate tie (LU.b, at most 20 um), and the smallest space beside a wide line is 0.33 um on Metal1 to Metal5 (rules 0.22 and 0.24 um) and 1.0 um beside Metal5 lines over 10 um (rule 0.6 um); TopMetal2 is not used.

The ground link, chosen for the smallest area inside its leakage margin and the 7.0 V oxide budget of the stresses that cross it, is four n-wells of 256 by 261 um to the outer edges of their tap meshes, 0.267 mm2 (`python3 -m mirail.sizing.ground_link`, `make sizes`, doc/sizes.txt).

The design follows the RC-triggered VDD-to-VSS clamp with substrate triggering and the ESD-connection diodes between separated power lines of *Whole-Chip ESD Protection Scheme for CMOS Mixed-Mode IC's in Deep-Submicron CMOS Technology* (sections A and B), and the stress combinations and interface failure of *Failure Analysis of ESD Damage in a High-Voltage Driver IC and the Effective ESD Protection Solution* (sections 2.1 and 2.3).

## Status

Every block is transistors. The VDDA clamp core is drawn and re-simulated from its extraction; the VDDD clamp, the reverse diodes, the ground link and the level shifter are schematic. The behavioural model covers the VDDA domain, is fitted at every corner and agrees with the extracted core on the 2 kV peak within 0.42%. The powered 2 kV peak on VDDA misses the project's 5.0 V, and two budgets of the plan are missed (the ground link's 3.5 V at 1.29 A, and the first-stage ratio's 0.8 at ff_hot). These three stand in `signoff/pending`, which CI prints, each with its best figure and its attempts. The IP contains no logic, so there is no logic bench, synthesis flow or logic fault.

## Model

The Verilog-A model under `model/` has one module a block (detector, chain, Mn, Mb's body drive, ground link, level shifter), with `model/mirail.spice` wiring them into subcircuits of the cells' own names and ports. The model bench, `python3 -m mirail.model.bench`, runs in `signoff run` at every corner. It fits every parameter afresh from block runs at that corner (the schematic driver, array, link and level shifter where a gate or body must be driven, the extracted core for the detector's RC, Mn's current along its own path and the chain's lag), compiles the modules with OpenVAF, and prints each parameter with the run it came from. It then runs the 2 kV stress against the extracted core (row model_agreement), the 1 ms and 0.1 ms ramps, the switch-on and powered stress, and the six-stress matrix (VDDA to GNDA, VDDA to GNDD with GNDA floating, GNDA to GNDD, both polarities) on the model and on the transistors, with each case's error. The model does not hold the VDDD clamp yet, so both sides of these six cases run the chip without it, with the VDDA clamp's reverse diode as the kit's own diode law and the level shifter's latch junctions fitted from the schematic. The twelve-case matrix of the whole chip runs on transistors only (matrix bench). The second planted circuit fault, tests/faults/detector_in_rhigh.patch, draws the detector's resistor in rhigh, and the model's recovery row catches it. The model's limits are in the datasheet.

## Blocks

| block | ports | contents |
|---|---|---|
| esd_detector | vdda det gnda | 150 kohm rppd to VDDA as four straight segments, 10 pF as two cap_cmim to GNDA, RC 1.5 us |
| esd_driver | vdda det gate body gnda | three sg13_hv inverters, a source-degenerated first stage (ratio 0.70 to 0.82 of VDDA), a 1 pF Miller capacitor with 455 ohm in series from n1 to n2, a hold capacitor on n2, a fast trigger Mk (160 um) on n1 from a 20 ns copy of VDDA, Mp (410 um) driving the gate, a 2 kohm gate pull-down, and Mb (3 um) driving body |
| esd_array | vdda gate body gnda | Mn, 4800 um at L = 0.45 um as 32 instances of 15 fingers of 10 um, bulk on body, 4.37 kohm ptap1 spreading resistance from the drawn body stripes to the GNDA guard ring |
| esd_clamp | vdda gnda | detector, driver and array; drawn by `layout/esd_clamp.py` |
| esd12_detector | vddd det gndd | 150 kohm rppd to VDDD as four straight segments, 10 pF as two cap_cmim to GNDD, RC 1.5 us |
| esd12_driver | vddd det gate body gndd | three sg13_lv inverters, a source-degenerated first stage (ratio 0.51 to 0.64 of VDDD), the Miller capacitor with its zero resistor, a hold capacitor on n2, a fast trigger Mk (60 um) on n1 from a 20 ns copy of VDDD, inv2 skewed towards its NMOS, Mp (160 um) driving the gate, a 2 kohm gate pull-down, and Mb (1 um at L = 0.5 um) driving body |
| esd12_array | vddd gate body gndd | Mn, 7200 um of sg13_hv_nmos at L = 0.45 um as 48 instances of 15 fingers of 10 um, bulk on body, 2.9 kohm ptap1 spreading resistance to the GNDD guard ring |
| esd12_clamp | vddd gndd | detector, driver and array; schematic |
| reverse_diode | rail ground | the kit's diodevss_2kv with its pad on the rail, from the ground to the rail; one beside each clamp, 1.03 V at 1.29 A with its wiring at ss_cold; schematic |
| ground_link | gnda gndd | anti-parallel strings of two diode-connected sg13_hv_pmos, each device 909 single-finger instances of 10 um at L = 1.75 um (written with the kit's m) in its own n-well with an n+ tap mesh, 0.267 mm2 |
| level_shifter | vddd gndd vdda gnda in out outb | sg13_lv input inverter on VDDD, cross-coupled sg13_hv latch on VDDA |

Each block is one hand-written SPICE file under `cells/`, except `cells/ground_link.spice`, which `python3 -m mirail.sizing.ground_link --cell` types out from its sizing sweep. The sizes come from `make sizes`, which builds device tables with ngspice and prints the sizes the netlists carry, with the trade-offs (Mn against ss_hot peak and ff_hot standby, the ground link's area against its leakage and the oxide budget of the stresses that cross it, the first-stage ratio, and the VDDD chain's device class).

## Operation

On power-up det follows VDDA with a lag of RC times the ramp rate, so the first inverter reads it as high and the chain holds the gate of Mn at GNDA. On a stress edge det is held down by its capacitor, the chain drives the gate to the rail and Mn conducts, while Mb lifts the array's body to about 0.8 V at the current peak (tt, schematic). The kit's MOS model has no lateral bipolar, so the body drive is credited only with its threshold shift and junction current. The clamp releases once det reaches the first stage's switching point, about 1.4 us into an unpowered stress, when the HBM capacitor is nearly empty.

On a chip powered at 3.6 V det already sits at the rail, so a stress can only fire the chain once VDDA runs ahead of det. The fast trigger Mk compares VDDA with fd, a copy of VDDA behind a 20 ns RC, and pulls n1 up on a fast edge; in a slow event fd follows and Mk stays off. Behind a supply lead that cannot follow the edge (the recovery bench's second copy, 1 uH), the pad still peaks at 6.21 to 6.80 V (extracted), above the project's 5.0 V (signoff/pending, doc/notes/powered-stress-trigger.md). A supply switched on in 10 ns fires the clamp, which releases 4.5 to 8.7 us later.

The VDDD clamp works the same way on VDDD and GNDD. Its chain is thin oxide, because a thick-oxide pair has Vtn + |Vtp| above the whole 1.08 to 1.32 V range and would start in weak inversion on a powered rail (doc/notes/vddd-trigger-class.md); every thin-oxide gate in it sees at most the rail, which the clamp holds. Mn stays thick oxide for its leakage. On a chip powered at 1.32 V behind a 1 uH lead the 20 pF rail rises by about 2 V/ns, and the clamp carries half of the stress current 0.56 to 0.60 ns into the edge (recovery_vddd, schematic).

A stress from a ground to its rail goes through that domain's reverse diode, and a stress between the domains crosses one clamp forward, the ground link and the other domain's diode. The matrix bench runs every pair of the four pads both ways with every other pad floating.

## Use

Two commands do all set-up, including a Python venv in `build/venv`:

| command | what it does |
|---|---|
| `make hbm` | draws and extracts the core, runs the +2 kV VDDA-to-GNDA stress at typical on it and writes `doc/hbm_vdda_gnda_tt.png` |
| `make test` | draws the core, runs the pytest cases, then `signoff run` on every configuration in `signoff/` (signoff/esd_clamp.toml for the drawn core, signoff/mirail.toml for the whole) |

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, OpenVAF (the model), KLayout (its PCells draw the devices), Magic (extraction, through signoff), gdstk, SciPy and the klayout Python module (in requirements.txt), and `signoff`, the sign-off tool that judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A row listed in `signoff/pending` under `mirail:` turns a miss into `SIGNOFF OPEN`; the project's own items there, which no signoff row judges, are printed by CI. `.ci/run` installs the Debian packages it needs and runs `make test`.

`make tables` builds the device tables and `make sizes` prints the sizes. While designing, one bench at one corner runs with `signoff sim signoff/mirail.toml BENCH --corner tt`.

| target | what it does |
|---|---|
| `make gds` | draws build/gds/esd_clamp.gds from the kit's PCells, prints its size and writes doc/esd_clamp_layout.png |
| `make folded` | extracts the core with Magic through signoff and folds its fingers back into the schematic's instances (build/extracted/esd_clamp_folded.spice) |
| `make crossings` | outside CI: each block's benches once at nine crossings of the ranges beyond the four corners, both clamps, schematic, into doc/crossings.md |
| `make mismatch` | outside CI: 100 fixed-seed mismatch samples of hbm_vdda_gnda, ramp, recovery and ratio and of their VDDD counterparts at tt, ss_hot and ff_hot, schematic, into doc/mismatch.md |
| `make fold` | outside CI: Mn alone from 3 to 6 V and the extracted core from 4.5 to 6 V, for where the drain current folds |
| `make datasheet` | outside CI: every bench and the model bench at the four corners, extracted and schematic (`make datasheet-runs`), then doc/datasheet.md from doc/datasheet.template.md with its plots |

The loop benches simulate the schematic driver and array even where the core is drawn, because they break the loop at the gate of Mn, which a flat extracted core does not offer; they say so in their decks and logs.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `benches/` | one ngspice deck a bench |
| `mirail/` | measurement (`measure.py`), each bench's figures (`figures/`), sizing (`sizing/`), the model's fits and bench (`model/`), plots and the datasheet generator |
| `model/` | the Verilog-A modules and the model's subcircuits |
| `signoff/` | the configuration, the locked limits and the pending list |
| `layout/` | the layout script of esd_clamp and the KLayout script that draws the kit's PCells for it |
| `sweeps/` | the crossings, mismatch and fold runs outside CI |
| `tests/` | pytest cases, their waveforms in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review, notes on design failures and their fixes, plots |
