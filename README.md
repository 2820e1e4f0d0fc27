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

Two columns, each naming its run. Schematic: `signoff sim signoff/mirail.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot --schematic`, and for the mismatch rows 100 fixed-seed samples at tt, ss_hot and ff_hot (`make mismatch`, doc/mismatch.md). Extracted: `signoff run signoff/mirail.toml`, where every bench that instantiates esd_clamp, esd12_clamp, reverse_diode or ground_link simulates the drawn block from its extraction (capacitance only, with Magic's fingers folded back into the schematic's instances; the reverse diode's extraction is our own), at the four corners and with 10 mismatch samples at tt. The level shifter is the circuit we protect, not part of the IP, and stays schematic in both columns, and the loop benches keep the schematic blocks in both, because they must break the loop at the gate of Mn.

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
| Level-shifter oxide, +2 kV VDDA to GNDD | at most 8.0 V | 6.55 V, ss_hot | 6.64 V, ss_hot | hbm_vdda_gndd |
| Ground-link current at 0.3 V offset | at most 2 uA | 1.80 uA, ff_hot | 1.80 uA, ff_hot | glink |
| Whole circuit works, both clamps, typical | 1 | 1 | 1 | scheme |
| Whole circuit works, both clamps | 1 | 1, every corner | 1, every corner | scheme |
| Loop phase margin at 30 mA and 300 mA of stress tail current, no supply, det 0.5 to 3.6 V | at least 45 deg | 49.0 deg, ss_cold, 300 mA, det 2.4 V | the same (schematic blocks) | loop |
| Model against the extracted core, 2 kV peak | at most 10% | | 0.42% worst, tt (model bench) | model |
| Model against the transistors, VDDD 2 kV peak (project) | at most 10% | | 0.38% worst, tt (model bench) | model |
| Model against the transistors, twelve-case matrix, worst case (project) | peak at most 10%, oxide at most 20% | | 0.91% peak, ss_cold; 6.9% oxide, ss_hot | model |
| Model: clamp current on the 1 ms ramp to 3.6 V (project) | at most 20 uA | | 2.1 uA, ff_hot | model |
| Model: VDDD clamp current on the 1 ms ramp to 1.32 V (project) | at most 20 uA | | 4.9 uA, ff_hot | model |
| Model: clamp current from 10 us after a powered stress (project) | at most 20 uA | | 1.8 uA, ff_hot | model |
| Level shifter switches (project row) | 1 | 1, every corner | 1, every corner | ls_switch |
| Powered 2 kV peak, 3.6 V behind 1 uH (project, pending) | at most 5.0 V | 6.58 V, ss_hot, missed | 6.80 V, ss_hot, missed | recovery |

### VDDD domain and the whole-chip matrix, the project's rows

The specification sets no limits for the 1.2 V domain. The thin-oxide limit keeps the specification's ratio of 8.0 V to VDDA's 3.6 V on VDDD's 1.32 V, and the other limits repeat the VDDA ones. In the extracted column every clamp, reverse diode and the link of the whole-chip benches (hbm_vddd_gndd, recovery_vddd, scheme, matrix) is the drawn block.

| row | limit | worst, schematic | worst, extracted | bench |
|---|---|---|---|---|
| Thin oxide of the level shifter and esd12_clamp, +2 kV VDDD to GNDD | at most 2.9 V | 2.16 V, ss_hot | 2.27 V, ss_hot | hbm_vddd_gndd |
| The same under mismatch | at most 2.9 V | 2.16 V, ss_hot sample 81 of 100 | 1.94 V, tt | hbm_vddd_gndd |
| VDDD clamp current at the stress-current peak | at least 1.2 A | 1.29 A, ff_hot | 1.29 A, ff_hot | hbm_vddd_gndd |
| VDDD clamp current on the 0.1 ms ramp to 1.32 V | at most 20 uA | 7.33 uA, ff_hot | 7.48 uA, ff_hot | ramp_vddd |
| The same under mismatch | at most 20 uA | 9.72 uA, ff_hot sample 32 of 100 | 0.42 uA, tt | ramp_vddd |
| VDDD clamp current from 10 us after a powered stress, worse copy | at most 20 uA | 4.18 uA, ff_hot | 4.18 uA, ff_hot | recovery_vddd |
| The same under mismatch | at most 20 uA | 4.91 uA, ff_hot sample 82 of 100 | 0.021 uA, tt | recovery_vddd |
| Thin oxide of a 2 kV stress powered at 1.32 V behind 1 uH | at most 2.9 V | 2.38 V, ss_hot | 2.48 V, ss_hot | recovery_vddd |
| VDDD standby at 1.2 V, 27 C, typical | at most 1 uA | 14.4 nA | 14.4 nA | standby_vddd |
| VDDD standby at 1.32 V, fast, 125 C | at most 5 uA | 4.18 uA | 4.18 uA | standby_vddd |
| VDDD loop phase margin at 30 mA and 300 mA, det 0.2 to 1.32 V | at least 45 deg | 59.3 deg, ss_cold, 30 mA | the same (schematic blocks) | loop_vddd |
| Thick oxide, worst of the twelve matrix cases | at most 8.0 V | 6.87 V, ss_hot, +2 kV VDDA to VDDD | 6.96 V, ss_hot, the same case | matrix |
| Thick oxide, worst of the eight cases that cross the link | at most 7.0 V | 6.87 V, ss_hot | 6.96 V, ss_hot | matrix |
| Thin oxide, worst of the twelve matrix cases | at most 2.9 V | 2.21 V, ss_hot, +2 kV VDDD to GNDA | 2.31 V, ss_hot, the same case | matrix |

Every drawn block has its own configuration of kind analog, which runs the kit's DRC and LVS, the extraction and one row on that block alone at the four corners: `signoff/esd_clamp.toml` (the locked 2 kV peak, 2.85 to 3.61 V), `signoff/esd12_clamp.toml` (the VDDD rail at the stress-current peak with esd12_clamp alone on it, at most 2.9 V: 1.94 to 2.27 V), `signoff/reverse_diode.toml` (the rail under a reversed stress through the diode alone, at most 2.9 V: 0.87 to 1.01 V) and `signoff/ground_link.toml` (the link's leakage, at most 2 uA: 1.80 uA at ff_hot), each on its extracted block. Each ends SIGNOFF PASS. `signoff run signoff/mirail.toml` ends SIGNOFF PASS: every row is met at every corner and the three planted circuit faults are caught. What stays open is the project's own list in `signoff/pending`: the powered 2 kV peak on VDDA against the project's 5.0 V, two budgets of the plan, and one tool item (Magic has no device for the kit's ESD diode, so the reverse diode's extraction is our own). The datasheet, [doc/datasheet.md](doc/datasheet.md), covers both domains, with every figure at every corner in schematic, extracted and model columns, the clamp-voltage and thin-oxide budgets, the twelve-case matrix on transistors and model, the powered stress and hot-plug, the drawn blocks and the placement they assume (`make datasheet`).

Other figures the benches print (extracted blocks, `make datasheet-runs`): the VDDA clamp takes half the stress current 1.41 to 1.45 ns into the edge, the unpowered stress releases at 1.35 to 1.48 us with 0.1 to 0.2 mA left, and the rail stays below 1.03 V after 0.5 us. With the supply switched on in 10 ns the clamp fires and releases 4.5 to 8.7 us later. The VDDD clamp takes half the stress current 0.75 to 0.78 ns into an unpowered edge, at a rail of 1.15 to 1.40 V, and 0.62 to 0.66 ns into a powered one; its pad peaks at 2.45 to 3.14 V, and at -1.49 to -1.73 V under -2 kV, where the reverse diode carries 1.20 to 1.23 A. The ground link holds 4.45 V at 1.29 A (ss_cold) with its wiring. Each block's benches ran once at nine further crossings of the ranges (doc/crossings.md, `make crossings`, schematic); the only misses are the VDDD standby's 1 uA limit at 27 C, typical, judged at three hot crossings, where the clamp draws 1.20 to 3.76 uA against the 5 uA limit that holds at 125 C.

The datasheet's main curve is the 2 kV stress at tt (extracted core, `make hbm`):

![+2 kV HBM at tt](doc/hbm_vdda_gnda_tt.png)

The drawn core, esd_clamp, is 230.2 um by 152.9 um, 35202 um2 (`make gds`, which also writes this picture): Mn's rows inside the body taps, an inner n-well ring, the GNDA guard ring and the outer VDDA ring on the left; the detector's and driver's MIMs, the driver's rows and the resistors on the right; VDDA and GNDA on TopMetal1 bars.

![esd_clamp layout](doc/esd_clamp_layout.png)

Measured from the GDS by `python3 -m mirail.gds build/gds/esd_clamp.gds` with the kit's largest contact and via resistances: the array's vdda wiring is 31.0 mohm and its gnda wiring 27.4 mohm (the benches carry 40 mohm a net), n+ lies at most 10.9 um from a substrate tie (LU.b, at most 20 um), and the smallest space beside a wide line is 0.33 um on Metal1 to Metal5 (rules 0.22 and 0.24 um) and 1.0 um beside Metal5 lines over 10 um (rule 0.6 um); TopMetal2 is not used.

The VDDD clamp core, esd12_clamp, is drawn by the same shared code (layout/drawing.py) as esd_clamp, 255.1 um by 152.9 um, 39009 um2. Its driver rows are thin oxide, each gate with its own poly head under its contact (doc/notes/thin-oxide-gate-contacts.md). Measured from the GDS by `python3 -m mirail.gds build/gds/esd12_clamp.gds --rail vddd --ground gndd`: the array's vddd wiring is 26.7 mohm and its gndd wiring 22.2 mohm, n+ lies at most 10.9 um from a substrate tie, and the wide-line spaces are 0.33 um and 1.0 um as on esd_clamp.

![esd12_clamp layout](doc/esd12_clamp_layout.png)

The reverse diode is the kit's diodevss_2kv from its own GDS library, with via stacks from Metal2 to TopMetal1 on its rail and ground, 54.9 um by 37.7 um, 2069 um2; the stacks measure 19.7 mohm on the rail and 24.6 mohm on the ground (`make gds`). Magic has no device for the kit's ESD diodes, so its extraction is our own, the kit's device on the nets that the GDS's metal joins to its pins with Magic's wiring capacitance (`python3 -m mirail.diode_extraction`, signoff/pending).

![reverse_diode layout](doc/reverse_diode_layout.png)

The ground link, chosen for the smallest area inside its leakage margin and the 7.0 V oxide budget of the stresses that cross it (`python3 -m mirail.sizing.ground_link`, `make sizes`, doc/sizes.txt), is drawn as a regular tile by `layout/ground_link.py`: four n-wells of 909 single-finger instances each, every instance in its own cell of an n+ tap mesh, the devices on gnda in the left column and those on gndd in the right, so that mid_a and mid_b run straight across, and gnda, gndd and the mid nets on TopMetal1 and TopMetal2 bars, 562.4 um by 526.0 um. Measured from the GDS by `python3 -m mirail.link_gds build/gds/ground_link.gds`, each string's wiring and n-well taps add up to 76.7 mohm against the 80 mohm that the benches carry, and each well is 67,514 um2 with a perimeter of 1039.4 um. Magic takes about 200 s on its 2.6 million cuts (doc/notes/ground-link-extraction-time.md). Neither the schematic nor the extraction holds the wells' junctions to the substrate, so the glink bench adds them from the kit's well diode at the measured area: at a 0.3 V offset and 125 C a substrate tied to GNDA forward-biases the well on GNDD with 6.5 mA (doc/notes/ground-link-well-junctions.md, datasheet placement).

![ground_link layout](doc/ground_link_layout.png)

The design follows the RC-triggered VDD-to-VSS clamp with substrate triggering and the ESD-connection diodes between separated power lines of *Whole-Chip ESD Protection Scheme for CMOS Mixed-Mode IC's in Deep-Submicron CMOS Technology* (sections A and B), and the stress combinations and interface failure of *Failure Analysis of ESD Damage in a High-Voltage Driver IC and the Effective ESD Protection Solution* (sections 2.1 and 2.3).

## Status

Every block of the IP is drawn, clean in DRC and LVS, and re-simulated from its extraction in every bench that instantiates it; only the level shifter, the circuit we protect, stays schematic. The behavioural model covers both clamps, the link and the level shifter, is fitted at every corner, agrees with the transistors on the 2 kV peak within 0.42% on VDDA and 0.38% on VDDD, and runs the twelve-case matrix within 0.91% of peak and 6.9% of oxide. The powered 2 kV peak on VDDA misses the project's 5.0 V, and two budgets of the plan are missed (the ground link's 3.5 V at 1.29 A, and the first-stage ratio's 0.8 at ff_hot). These three stand in `signoff/pending`, which CI prints, each with its best figure and its attempts, beside the tool item of the reverse diode's extraction. The IP contains no logic, so there is no logic bench, synthesis flow or logic fault.

## Model

The Verilog-A model under `model/` has one module a block (detector, chain, Mn, Mb's body drive, ground link, level shifter), with `model/mirail.spice` wiring them into subcircuits of the cells' own names and ports; esd12_clamp takes the same modules as esd_clamp with cards of its own, and the reverse diodes are the kit's own diode law. The model bench, `python3 -m mirail.model.bench`, runs in `signoff run` at every corner. For each clamp it fits every parameter afresh from block runs at that corner (the schematic driver and array where a gate or body must be driven, the extracted core for the detector's RC, Mn's current along its own path and the chain's lag), fits the link and the level shifter from their schematics, compiles the modules with OpenVAF, and prints each parameter with the run it came from. It then runs the 2 kV stress of each domain against the transistors (rows model_agreement and model_vddd_agreement), the 1 ms and 0.1 ms ramps of both clamps with the ratio of the model's 0.1 ms current to the transistors' beside each 1 ms figure, the switch-on and powered stress, and the twelve-case matrix on the model and on the transistors, with each case's error on its peak and on the oxide nearest its limit (rows model_matrix_peak and model_matrix_oxide). The model's level shifter runs each case in both latch states, with the junctions that hold its outputs and its input inverter's floating gate fitted from the schematic. The second planted circuit fault, tests/faults/detector_in_rhigh.patch, draws the detector's resistor in rhigh, and the model's recovery row catches it. The model's limits are in the datasheet.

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
| esd12_clamp | vddd gndd | detector, driver and array; drawn by `layout/esd12_clamp.py` |
| reverse_diode | rail ground | the kit's diodevss_2kv with its pad on the rail, from the ground to the rail; one beside each clamp, 1.03 V at 1.29 A with its wiring at ss_cold; drawn by `layout/reverse_diode.py` |
| ground_link | gnda gndd | anti-parallel strings of two diode-connected sg13_hv_pmos, each device 909 single-finger instances of 10 um at L = 1.75 um (written with the kit's m) in its own n-well with an n+ tap mesh, 0.267 mm2 of wells; drawn by `layout/ground_link.py` |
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
| `make hbm` | draws and extracts every block, runs the +2 kV VDDA-to-GNDA stress at typical on the extracted core and writes `doc/hbm_vdda_gnda_tt.png` |
| `make test` | draws and extracts every block, then runs the pytest cases and `signoff run` on every configuration in `signoff/` (esd_clamp.toml, esd12_clamp.toml, reverse_diode.toml and ground_link.toml for the drawn blocks, mirail.toml for the whole) side by side, printing each one's output whole as it ends |

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice, OpenVAF (the model), KLayout (its PCells draw the devices), Magic (extraction, through signoff), gdstk, SciPy and the klayout Python module (in requirements.txt), and `signoff`, the sign-off tool that judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A row listed in `signoff/pending` under `mirail:` turns a miss into `SIGNOFF OPEN`; the project's own items there, which no signoff row judges, are printed by CI. `.ci/run` installs the Debian packages it needs and runs `make test`.

`make tables` builds the device tables and `make sizes` prints the sizes. While designing, one bench at one corner runs with `signoff sim signoff/mirail.toml BENCH --corner tt`.

| target | what it does |
|---|---|
| `make gds` | draws each block into build/gds/BLOCK.gds by its script layout/BLOCK.py (the kit's PCells and, for the reverse diode, the kit's own cell), prints its size and wiring measured from the GDS and writes doc/BLOCK_layout.png; the link's script also writes build/gds/ground_link_wells.spice for the glink bench |
| `make folded` | extracts each block with Magic through its own configuration and folds its fingers back into the schematic's instances (build/extracted/BLOCK_folded.spice), and writes the reverse diode's own extraction (build/extracted/reverse_diode_own.spice); about five minutes, most of it Magic on the link |
| `make crossings` | outside CI: each block's benches once at nine crossings of the ranges beyond the four corners, both clamps, schematic, into doc/crossings.md |
| `make mismatch` | outside CI: 100 fixed-seed mismatch samples of hbm_vdda_gnda, ramp, recovery and ratio and of their VDDD counterparts at tt, ss_hot and ff_hot, schematic, into doc/mismatch.md |
| `make fold` | outside CI: Mn alone from 3 to 6 V and the extracted core from 4.5 to 6 V, for where the drain current folds |
| `make datasheet` | outside CI: every bench, the matrix and the model bench at the four corners on the extracted blocks, esd12_clamp's own clamp bench, and every bench but those two on the schematic (`make datasheet-runs`, about nine minutes), then doc/datasheet.md from doc/datasheet.template.md with its plots |

The loop benches simulate the schematic driver and array even though the cores are drawn, because they break the loop at the gate of Mn, which a flat extracted core does not offer; they say so in their decks and logs.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `benches/` | one ngspice deck a bench |
| `mirail/` | measurement (`measure.py`), each bench's figures (`figures/`), sizing (`sizing/`), the model's fits and bench (`model/`), plots and the datasheet generator |
| `model/` | the Verilog-A modules and the model's subcircuits |
| `signoff/` | the configuration, the locked limits and the pending list |
| `layout/` | one layout script a drawn block, the drawing code they share (`drawing.py`) and the KLayout script that draws the kit's PCells for them |
| `sweeps/` | the crossings, mismatch and fold runs outside CI |
| `tests/` | pytest cases, their waveforms in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design review, notes on design failures and their fixes, plots |
