Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, a second review of the plan followed, and then a review of the first cut and one of the plan for the drawn core. The table keeps each failing case that held, its severity, what was done about it, and the run that covers it; rows 14 to 20 and 24 carry the review's cases 8 to 15, rows 31 and 32 its cases 16 and 17, row 37 its case 18, and the case number of the review stands in each. Schematic figures come from ``signoff sim signoff/mirail.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot --schematic``; extracted figures come from ``signoff run signoff/mirail.toml``, which simulates every drawn block from its extraction in every bench but the loop benches, and from the blocks' own configurations (``signoff run signoff/esd_clamp.toml``, ``signoff/esd12_clamp.toml``, ``signoff/reverse_diode.toml`` and ``signoff/ground_link.toml``). Model figures come from the model bench at the four corners in ``make datasheet-runs`` (doc/datasheet.md).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - 1
     - Unpowered +2 kV stress at ss_hot with the short RC. Mn's gate sits at the rail, which falls to about 1 V by 400 ns. A low first-stage ratio k releases the chain at 0.3 to 0.4 RC with 100 to 300 V left on the HBM capacitor, and the loop then holds the rail at det/k while det charges, up to 5.2 V for k = 0.4.
     - high
     - RC is 1.5 us (1.2 to 1.85 us over the passive corners). The first stage has a source-degenerated NMOS, which gives a ratio of 0.70 to 0.81 over the corners at their own supply. Below 1 V the ratio falls towards 0.5 on purpose (see case 12). The chain releases at 1.35 to 1.48 us with 0.1 to 0.2 mA left, and the rail stays below 1.03 V after 0.5 us (extracted; the schematic is within 5 ns and 20 mV of it). At the nine crossings of the ranges the peak stays below 3.50 V and the ratio inside 0.72 to 0.80 (doc/crossings.md, ``make crossings``, schematic).
     - hbm_vdda_gnda at every corner prints ``release_us``, ``iclamp_at_release_ma`` and ``rail_after_500ns_v``. Rows peak_vdda_gnda and peak_vdda_gnda_mismatch over the 2 us record. ``make crossings`` (doc/crossings.md, no misses) and ``make mismatch`` (doc/mismatch.md).
   * - 2
     - The same tail loop (rail near 1 V, three inverters and Mn) is a feedback loop and can chatter at 1 to 4 V/ns.
     - high
     - A 1 pF MIM capacitor from n1 to n2 gives one real dominant pole, and a 455 ohm resistor in series with it keeps its zero out of the band (row 16). The margin is 49.0 to 59.7 deg over det from 0.5 to 3.6 V, both tail currents and the four corners, and 45.99 deg or more at the nine crossings.
     - loop bench, row loop_stability at 30 mA and 300 mA, every corner. Note doc/notes/regulation-loop-margin.md.
   * - 3
     - Scheme bench with the supply behind 1 ohm on the pad. The source takes the stress current, so the main-function row cannot show the clamp conducting.
     - high
     - The stressed copy of the chip has no supply attached, and the ramped copy is a second instance in the same deck.
     - scheme bench, rows function_typical and function.
   * - 4
     - The release bench starts from the operating point. det sits at 3.6 V, the supply takes the stress current, and the release rows pass at leakage level whatever the chain does after a real release.
     - high
     - The supply is switched on through 1 ohm in 10 ns, which fires the clamp, and the stress comes at 15 us. The clamp releases 4.5 to 8.7 us after switch-on (extracted). On that stiff supply the stress itself fires the clamp only in part (4 mA to 1.1 A of clamp current over the corners), which the bench prints; the stress on a supply that cannot follow is row 14.
     - recovery bench prints ``switch_on_release_us`` and ``stress_iclamp_peak_a``. Rows recovery_current and recovery_current_mismatch.
   * - 5
     - VDDA-to-GNDD stress with GNDA floating. The latch NMOS of the level shifter stay off, so a symmetric latch leaves both outputs a threshold below VDDA and the worst oxide voltage reads up to 0.7 V low.
     - medium
     - The bench runs the stress twice, with a 10 fF extra load on out and then on outb, and takes the worse. It also prints V(vdda) minus V(gndd) as the bound. The worst oxide voltage is 6.57 to 6.96 V against a bound of 6.87 to 7.27 V, and the run with the load on out is the worse at every corner.
     - hbm_vdda_gndd, row ls_gate_oxide.
   * - 6
     - At the start of an unpowered stress the second stage's output has no driver. The gate capacitance of Mp and Mb couples it up, Mp turns on late and the rail climbs 0.5 V for each 0.1 ns of delay.
     - medium
     - A 1.9 pF thick-oxide capacitor holds n2 to GNDA and a 20 um NMOS sinks the rest. The clamp takes half the stress current 1.26 to 1.35 ns into the edge on the schematic and 1.41 to 1.45 ns on the extracted core.
     - hbm_vdda_gnda prints ``turn_on_ns``. Row peak_vdda_gnda.
   * - 7
     - Array wiring sized at ten times the DC current density gives 0.35 ohm for drain and source, or 0.45 V at 1.29 A.
     - medium
     - The array's straps rise to TopMetal1 buses on both sides, sized by resistance. Read from the written GDS with the kit's largest contact and via resistances, the vdda net has 31.0 mohm and gnda 27.4 mohm against the 40 mohm every clamp bench carries (row 20).
     - ``python3 -m mirail.gds build/gds/esd_clamp.gds`` (test_drawn_core), and the layout fault topvia_on_one_spot in signoff/esd_clamp.toml.
   * - 8
     - Rows that bind after extraction (peak, clamp current, standby) are judged on the schematic only, and the plan names no configuration of kind analog. Neither DRC nor LVS gates CI.
     - high
     - signoff/esd_clamp.toml is a configuration of kind analog for the drawn core: DRC, LVS, extraction and the locked 2 kV peak on the extracted core at the four corners (2.85 to 3.61 V, ends SIGNOFF PASS). In signoff/mirail.toml esd_clamp is one leaf with its layout, so every bench that instantiates it, standby and clamp current included, simulates the extracted core. The model's comparison waits for the model (signoff/pending).
     - ``signoff run signoff/esd_clamp.toml`` and ``signoff run signoff/mirail.toml``, both run by CI.
   * - 9
     - The extracted peak leaves out the clamp's wiring drop, since extraction is capacitance only. A 4.95 V extracted peak at ss_hot would pass while the real one is 5.05 V.
     - medium
     - The wiring resistance sits in series with the clamp's vdda and gnda connections in every clamp bench (0.04 ohm each, the budget), so the judged peak includes it. The drawn wiring, measured from the GDS, stays below it (31.0 and 27.4 mohm), and the benches keep the 0.04 ohm.
     - hbm_vdda_gnda, recovery, ramp, standby, scheme, hbm_vdda_gndd and loop benches.
   * - 10
     - The three-inverter regulation loop cannot reach 45 deg of phase margin. Its poles sit at both inner inverter outputs, the 13 pF gate and the rail, with no dominant one.
     - high
     - As case 2. The loop bench now sweeps det across the chain's linear range (row 16). Release time was checked with the margin: the unpowered release moved from about 1.0 us to 1.4 us.
     - loop bench, row loop_stability. hbm_vdda_gnda and recovery benches for the release times.
   * - 11
     - A metal strap from a body p-tap stripe to the GNDA bus passes LVS and every extracted row, because ptap1 is a wire in LVS and Magic merges body with GNDA through the substrate. On silicon the body is never lifted.
     - medium
     - Our own GDS reader joins the drawn shapes through metal, contacts and vias only, with no substrate or well conduction, and fails if body metal touches GNDA metal, if a body p+ stripe is strapped to GNDA or left off the body net, or if the body net reaches no PMOS drain.
     - ``python3 -m mirail.gds`` on the drawn core (test_drawn_core), and test_body_strapped_to_gnda_fails and test_body_without_stripes_fails on small GDS cases.
   * - 12
     - Found while building the first cut: on the 0.1 ms ramp at ff_hot, a plainly ratioed first inverter reads the 66 mV detector lag as low below 0.5 V of supply, and the clamp drew 1.2 mA.
     - high
     - Source-degenerated first stage and a 2 kohm gate pull-down. Note doc/notes/ramp-current-at-low-supply.md.
     - ramp bench, row ramp_current.
   * - 13
     - Found while building the first cut: a clamp fired with the supply on chattered with the clamp on for most of each cycle, so the average rail held det below release and the clamp never released (0.7 A standby at ff_hot).
     - high
     - Turn-off made as fast as turn-on, then the Miller capacitor of case 2. Note doc/notes/powered-chatter-lock.md.
     - recovery and standby benches.
   * - 14
     - Review case 8: a 2 kV stress on a chip powered at 3.6 V whose supply cannot follow a 10 ns edge. inv1 wakes only once VDDA passes det by a PMOS threshold and slews n1 against the Miller capacitor, and the pad passed 7.5 V (schematic), above Mn's 5.3 V drain breakdown.
     - high
     - The recovery bench has a second copy behind a 1 uH lead, and ``iclamp_after_10us_ua`` is the worse copy. A fast trigger Mk (160 um) pulls n1 up when VDDA runs ahead of a 20 ns copy of itself. The powered peak fell to 6.21 to 6.80 V (extracted; 6.02 to 6.58 V schematic) with every other row kept. The project's 5.0 V is missed after three recorded attempts and a fourth, and stands in signoff/pending as powered_peak. Note doc/notes/powered-stress-trigger.md.
     - recovery bench: ``powered_peak_v``, ``powered_turn_on_ns``, ``iclamp_after_10us_ua``. Row recovery_current.
   * - 15
     - Review case 9: Mn's fingers of 20 um and the ground link's of 131 um lie outside the 0.3 to 10 um range of the kit's hv card, so their figures earn no credit.
     - high
     - Mn is 32 instances of 15 fingers of 10 um (row 19). The link is 2200 single-finger instances of 10 um a device, each in a cell of an n+ tap mesh, written with the kit's m; m = N matched N instances at N = 40 and 1050 (ss_cold DC sweeps). The link leaks 1.80 uA at ff_hot and holds 4.13 V at 1.29 A at ss_cold, and the level-shifter oxide is at most 6.30 V (extracted clamp, ss_cold). Notes doc/notes/ground-link-finger-range.md and ground-link-multiplier.md.
     - glink and hbm_vdda_gndd benches, rows ground_link_leakage and ls_gate_oxide; ``python3 -m mirail.sizing.ground_link --check-multiplier N``.
   * - 16
     - Review case 10: the loop bench showed the margin at det = 1.0 V only, while a release crosses the whole linear range of the chain.
     - medium
     - The bench sweeps det from 0.5 to 3.6 V at each tail current and reports the worst margin with its det and rail. The sweep found 32.4 deg at ss_hot, 30 mA and det = 1.6 V, from the Miller capacitor's right half-plane zero; a 455 ohm rppd in series with the capacitor brings the worst to 49.0 deg. Note doc/notes/regulation-loop-margin.md.
     - loop bench (schematic blocks, since the extracted core has no break point at the gate), row loop_stability.
   * - 17
     - Review case 11: Magic writes one device a finger, so an extracted 2 kV run may take minutes or stall.
     - high
     - Timed: Magic's netlist took 173 s at ss_hot, the schematic 13.5 s. ``python3 -m mirail.fold`` folds Magic's fingers back into the schematic's instances and keeps every capacitance; the folded run takes 15.7 s and peaks 1.7 mV above the unfolded one. Note doc/notes/extracted-hbm-run-time.md.
     - tests/test_fold.py; the ``extracted`` key of both configurations, which signoff checks against the schematic and Magic's capacitance.
   * - 18
     - Review case 12: the flat extracted core has only vdda and gnda as ports, and under a layout fault a bench may probe only nets labelled in the top cell.
     - high
     - vdda and gnda are labelled on TopMetal1, and det, n1, n2, gate and body on Metal3 in the top cell, so the 2 kV bench's gate probe works on the extracted core. The model bench fits what needs a driven gate or body on the schematic blocks (the driver's output stage, switching point, Mb and negative supply; Mn's drain sweeps at forced gates and bodies; the spreading resistance) and the rest on the extracted core from its ports and the labelled det and gate (the detector's RC from a 0.2 V supply step, Mn's current scale along its own operating path, the chain's lag behind a 0.3 A edge). The body term is off against the extracted core and checked against the schematic core, within 0.5 to 1.4% on the peak (doc/datasheet.md).
     - hbm_vdda_gnda on the extracted core at four corners; the layout fault; the model bench, which prints every fitted parameter with the run it came from.
   * - 19
     - Review case 13: regrouping Mn as 30 fingers of 10 um an instance doubles each instance's internal bulk lift, which folded the single 240-finger instance, and a powered stress takes the pad past 5.3 V.
     - high
     - 32 instances of 15 fingers of 10 um keep the lift. ``make fold`` shows Mn alone folding at every drain voltage from 3 to 6 V, while its gate passes 0.12 to 0.68 V, at every corner; the extracted core with its chain holding Mn off does not fold up to 6 V (2.9 uA at 6 V, ff_hot). The powered stress is row 14. Note doc/notes/clamp-transistor-fold.md.
     - fold bench (sweeps/sweeps.toml, ``make fold``); recovery bench at every corner.
   * - 20
     - Review case 15: a wiring figure counted by the layout script from its own loops passes a drawing that places fewer vias than it counts.
     - medium
     - ``python3 -m mirail.gds`` reads the written GDS, counts the contacts and vias of each strap and the TopMetal1 squares, takes the kit's largest contact and via resistances (22, 20 and 4 ohm), and fails either net above 40 mohm. It also measures LU.b (at most 10.9 um from n+ to a substrate tie) and the wide-line spaces (0.33 um on Metal1 to Metal5, 1.0 um beside Metal5 lines over 10 um).
     - test_drawn_core; the layout fault topvia_on_one_spot (TopVia1 on one spot of each strap), caught as ``FAIL wiring vdda`` at 44.3 mohm.
   * - 21
     - Found while drawing: LVS refused Mb, whose drain reached the body taps and through their p-region the GNDA guard ring only through the substrate.
     - medium
     - An n-well ring on VDDA between the array and the guard ring gives the body taps a p-region of their own. Note doc/notes/body-fed-through-substrate.md.
     - ``signoff run signoff/esd_clamp.toml``, LVS.
   * - 22
     - Found while drawing: one 10 pF MIM broke the kit's MIM.g limit of 5625 um2 a device.
     - medium
     - Two MIMs of 81.6 by 40.8 um, also in cells/esd_detector.spice. Note doc/notes/detector-mim-area.md.
     - ``signoff run signoff/esd_clamp.toml``, DRC.
   * - 23
     - Found while drawing: the planted circuit fault mb_gate_on_n1 changed the schematic only, the benches simulated the unchanged extracted core, and the run gave no value instead of a catch.
     - medium
     - The patch makes the slip in the layout script's device table too, and the fault rebuilds the extraction. Note doc/notes/fault-through-extraction.md.
     - ``signoff run signoff/mirail.toml``, faults.
   * - 24
     - Review case 14: a model fitted only at positive drain voltage gives no current in the negative stresses, so four of the six matrix cases would print wrong figures while nothing fails.
     - medium
     - Mn's law is symmetric and carries its drain and source junctions, fitted from drain sweeps down to -2 V with the gate at gnda and tied to the drain; the chain carries the driver's n-wells on vdda and the drains at the gate, fitted from the driver with its supply swept to -5 V; the link's two strings are fitted both ways. Every matrix case also runs on the transistors at every corner. The worst case errors are 6.4% on the peak (VDDA to GNDA, -2 kV, ss_cold) and 14.9% on the oxide voltage (VDDA to GNDD, -2 kV, tt).
     - model bench at every corner, rows model_matrix_peak (at most 10%) and model_matrix_oxide (at most 20%).
   * - 25
     - Found in the first cut: the plan counts one feedback loop, but the driver's own supply current and Mb's body drive are further paths from the chain to the rail.
     - low
     - The loop bench's Tian probe at the gate includes both on the transistors. The model's chain draws its output stage's current from vdda, and Mb's drive lifts body from vdda, so the model has the same paths.
     - loop bench, row loop_stability; model bench.
   * - 26
     - Found while building the model: the switch's width from the DC transfer of three inverters (0.1 mV) made the model's loop chatter until the recovery deck stopped.
     - medium
     - The switch stands for n1 and takes its width from the first stage's transfer. Note doc/notes/model-switch-width.md.
     - model bench, recovery run on the model at every corner.
   * - 27
     - Found while building the model: one switching ratio read the ramp's detector lag as a stress near 1.1 V and drew 18.8 uA on the 0.1 ms ramp (tt).
     - medium
     - Switching point and width are functions of the supply, fitted at nine supplies. Note doc/notes/model-switching-point-supply.md.
     - model bench, row model_ramp_1ms.
   * - 28
     - Found while building the model: against the extracted core the spreading resistance stayed in the model, and the negative VDDA-to-GNDA peak was off by 13.8%.
     - medium
     - The model shorts body to gnda against the extracted core, as Magic does. Note doc/notes/model-body-merged.md.
     - model bench, row model_matrix_peak.
   * - 29
     - Found while building the model: with one lag fitted to the fast turn-on, the model releases the unpowered stress 0.3 to 0.6 us early, after chattering for about 0.3 us, and its rail after 0.5 us reads up to 0.7 V high.
     - low
     - Not fixed. Three fixes made the model too stiff to simulate. The peaks, the matrix and the switch-on release are not affected, and the datasheet states the limit. Note doc/notes/model-chain-lag.md.
     - model bench, model_rail_after_500ns_v against extracted_rail_after_500ns_v.
   * - 30
     - Second circuit fault: the detector's resistor written and drawn in rhigh instead of rppd, which stretches the RC about five times.
     - high
     - Planted as tests/faults/detector_in_rhigh.patch, built through the layout and the extraction. The model fits the longer RC from the extracted core, and its recovery run holds 0.29 A 10 us after the stress at tt.
     - ``signoff run signoff/mirail.toml``, faults, row model_recovery.
   * - 31
     - Review case 16: +2 kV VDDD to GNDD on a chip powered at 1.32 V behind a 1 uH lead. VDDD has 20 pF, so with the clamp off the rail reaches 2.9 V about 0.69 ns into the edge, and a thick-oxide trigger has Vtn + |Vtp| of 1.2 to 1.5 V, above the whole VDDD range. Unpowered, the VDDA clamp on a 20 pF rail would leave 0.16 V to the thin-oxide limit at ss_hot.
     - high
     - esd12_clamp's chain is thin oxide, settled against the powered turn-on budget first (doc/notes/vddd-trigger-class.md); decoupling inside the clamp was tried and moved the powered rail by 70 mV only. Mk is 60 um and inv2 skewed, so the clamp carries half of the stress current 0.56 to 0.60 ns into the edge and the worst thin oxide of the powered stress is 2.08 to 2.39 V. Mn is 7200 um of sg13_hv_nmos, and the unpowered stress keeps the thin oxide at 1.80 to 2.16 V, 0.74 V inside the limit at ss_hot, with turn-on at 0.63 to 0.64 ns and the rail at 1.00 to 1.28 V then (schematic VDDD clamp).
     - hbm_vddd_gndd prints ``turn_on_ns`` and ``rail_at_turn_on_v``, its oxide over the whole record; rows vddd_thin_oxide and vddd_thin_oxide_mismatch. recovery_vddd, row vddd_powered_thin_oxide at every corner.
   * - 32
     - Review case 17: -2 kV VDDD to GNDD, +2 kV VDDA to VDDD and -2 kV VDDD to GNDA push 1.29 A backwards through esd12_clamp, whose reversed channel and isolated body make the figure depend on the netlist; on VDDD that would put 3.6 to 4.6 V on the input inverter's thin oxide.
     - high
     - Each clamp has its own reverse diode from its ground to its rail, the kit's diodevss_2kv with its pad on the rail (cells/reverse_diode.spice, a leaf of its own beside each clamp, schematic), 1.03 V at 1.29 A with its wiring at ss_cold. In the twelve-case matrix every negative case and every case between the supplies now crosses the diodes and the link: the worst thin oxide is 2.21 V (+2 kV VDDD to GNDA) and the worst thick oxide 6.87 V (+2 kV VDDA to VDDD), both at ss_hot. The ground link was re-chosen by area only after this, over the eight cases that cross it (0.267 mm2, at most 6.87 V). The model's six cases take the VDDA diode too.
     - matrix bench at every corner, rows matrix_thick_oxide, matrix_thin_oxide and matrix_link_thick_oxide; hbm_vddd_gndd's -2 kV copy (``negative_peak_v``, ``negative_thin_oxide_max_v``); model bench, rows model_matrix_peak and model_matrix_oxide.
   * - 33
     - Found in the first cut of esd12_clamp: with Mk at 20 um and inv2's NMOS at 10 um the powered rail reached 3.03 V at ss_hot.
     - high
     - Mk 60 um and inv2's NMOS 30 um bring it to 2.46 V. Note doc/notes/vddd-trigger-class.md.
     - recovery_vddd, row vddd_powered_thin_oxide.
   * - 34
     - Found in the first cut of esd12_clamp: a 3 um thin-oxide Mb gave the regulation loop a positive DC gain at 300 mA with det at 1.1 to 1.32 V (tt, ff_hot), a loop that is only conditionally stable.
     - medium
     - Mb is 1 um at L = 0.5 um; the margin is 59.0 to 61.2 deg over det from 0.2 to 1.32 V. Note doc/notes/vddd-body-loop.md.
     - loop_vddd bench, row vddd_loop_stability.
   * - 35
     - Found while running recovery_vddd: at ss_cold the stiff copy stopped with "timestep too small" at the stress edge.
     - low
     - The step cap is 5 ns. Note doc/notes/vddd-recovery-timestep.md.
     - recovery_vddd at every corner.
   * - 36
     - Found while running the matrix: the reverse diode's ground port was named gnd, which ngspice takes for node 0, so every diode's anode sat on the stress return and +2 kV VDDA to VDDD drove 1.17 A backwards through esd12_clamp.
     - high
     - The port is called ground, and the oxide measurement also reads gnd as node 0. Note doc/notes/reverse-diode-port-name.md.
     - matrix bench, rows matrix_thin_oxide and matrix_link_thick_oxide.
   * - 37
     - Review case 18: the drawn link's four n-wells sit in a substrate tied to GNDA on one side and GNDD on the other. At a 0.3 V offset and 125 C the wells on the lower ground are forward-biased against the substrate, and neither the schematic nor a capacitance-only extraction holds these junctions, so an extracted leakage figure would read as the drawn block's.
     - medium
     - The leakage row stays the link's devices, as the specification words it. The glink bench prints each drawn well's junction, the kit's n-well-to-substrate diode (dsub_2kv_mod) at the 67,514 um2 and 1039.4 um of each well measured from the GDS (build/gds/ground_link_wells.spice), with the substrate at GNDA and then at GNDD. At +0.3 V and 125 C the well of B1, on GNDD, takes 6.5 mA from a substrate at GNDA and the four wells 6.64 mA, against 1.80 uA through the link's devices; with the substrate at GNDD the wells draw about 3.1 uA reversed (extracted link). The datasheet's placement section says that the offset drives current through the substrate between the grounds' taps. Note doc/notes/ground-link-well-junctions.md.
     - glink bench at every corner, its figures ``junction_WELL_sub_GROUND_ua`` and ``junctions_sub_GROUND_ua``; row link_leakage in ``signoff run signoff/ground_link.toml``; tests/test_glink_figures.py; doc/datasheet.md, placement.
   * - 38
     - Found while drawing esd12_clamp: the last gate contact of every thin-oxide device at L = 0.13 um lay off Metal1 (Cnt.h, M1.c, M1.c1), because the shared row drawer's gate bar ended at the edge of a gate narrower than a contact.
     - medium
     - The bar runs 0.15 um past the centre of the last gate and each thin-oxide gate ends in a 0.3 um poly head; esd_clamp's GDS is unchanged (empty XOR). Note doc/notes/thin-oxide-gate-contacts.md.
     - ``signoff run signoff/esd12_clamp.toml``, DRC and LVS.
   * - 39
     - Found once esd12_clamp was extracted: the benches that read oxide voltages below a copy of the chip (hbm_vddd_gndd, recovery_vddd, matrix) found no xclamp.body and no xclamp.xdrv.n1, because Magic merges the body into gndd and writes inner nets flat.
     - high
     - The fold writes inner nets with their hierarchical names and puts back the schematic's body tie with nothing else on it. Note doc/notes/extracted-vddd-probes.md.
     - hbm_vddd_gndd, recovery_vddd and matrix on the extracted core at every corner; tests/test_fold.py.
   * - 40
     - Found while drawing the reverse diode: Magic, which ``signoff extract`` runs, has no device for the kit's diodevss_2kv, so its netlist of the drawn cell holds the metal's capacitance and no diode.
     - medium
     - Our own extraction stands in: the kit's device with the nets the GDS's metal joins to its pins, and Magic's wiring capacitance (mirail/diode_extraction.py, ``make folded``). It is listed in signoff/pending as a tool item. The turned-diode fault is built through the layout and caught: the VDDD clamp's current at the stress-current peak falls to 0.037 to 0.097 A over the four corners (``signoff run signoff/mirail.toml``, faults).
     - ``signoff run signoff/reverse_diode.toml``, row reverse_rail at every corner; tests/test_diode_extraction.py; tests/faults/reverse_diode_turned_round.patch.
   * - 41
     - Found while carrying the model to VDDD: its chain's lag was timed on a gate level of 1 V, which lies on esd12_clamp's gate plateau, and the fit ran the lag to its lower bound with 3.2 ns of error left.
     - medium
     - Each clamp has its own gate level, 0.5 V for esd12_clamp. Note doc/notes/model-vddd-gate-level.md.
     - model bench at every corner, row model_vddd_agreement.
   * - 42
     - Found while carrying the model to the twelve-case matrix: in +2 kV VDDA to VDDD the model read 6.09 V on XMND against the transistors' 6.65 V on XMNU (8.4 % at tt, 10.1 % at ss_hot), because its latch held one state and its input inverter had no junctions to VDDD.
     - medium
     - Every case runs the model in both latch states and takes the worse, and the input inverter has two junction laws fitted at each corner. Note doc/notes/model-vdda-vddd-oxide.md.
     - model bench at every corner, row model_matrix_oxide.
   * - 43
     - Found with both clamps in the model's chip: at ss_cold the whole chip found no operating point in any of ngspice's fallbacks, first in the matrix decks and, once esd12_clamp was extracted, in the VDDD stress.
     - medium
     - The model's whole-chip decks start from every node at 0 V, which is the unpowered chip's state, with a 1e12 ohm shunt on every node. Note doc/notes/model-operating-point-cold.md.
     - model bench at ss_cold, every row.
   * - 44
     - Found once esd12_clamp was extracted: the model's VDDD chain lag ran to its upper bound of 20 ns, because the gate's time after the fit's edge does not depend on the lag, and the matrix's zero start then kept the chain off for 20 ns. The +2 kV VDDD-to-GNDD case read 10.8 V on the model against 2.59 V, 317 % (tt).
     - high
     - A lag the gate does not need is kept at the shortest of its range. The worst matrix errors are 0.26 to 0.91 % of peak and 5.6 to 6.9 % of oxide over the four corners. Note doc/notes/model-vddd-lag-unfitted.md.
     - model bench at every corner, rows model_matrix_peak and model_matrix_oxide; tests/test_model_lag.py.
   * - 45
     - Found while drawing the link: Magic takes about 200 s to extract it, because signoff flattens the GDS and the tile's 2.6 million contacts and vias reach Magic one by one, so every run that holds the link pays that time.
     - low
     - Not changed. The cuts are set by the wiring budget: each string is 76.7 mohm against the 80 mohm that the benches carry, and halving Via2 to Via4 would give 80.6 mohm. ``make gds folded`` ends in about five minutes. Note doc/notes/ground-link-extraction-time.md.
     - ``make gds folded``; the CI time of ``.ci/run``.
   * - 46
     - Fed through 1 ohm from a supply, the VDDA loop has under 45 deg at 300 mA, ss_cold and ss_hot.
     - low
     - None: no requirement is missed; the loop row names its stress tail current.
     - recovery's powered stress, every corner.

Cases that the reviewers worked and that held: the HBM peak of 1.29 A and 1.28 A in the clamp at the current peak, the stack-up at the current peak, Mn's width at ss_hot, the gate charge and Mp's size, the RC range, the ramp lag and ramp current, standby at tt, the oxide voltage at the current peak, the ground-link leakage cap and the CI time. The ground link's 3.5 V at 1.29 A did not hold once simulated with the kit's model (doc/notes/ground-link-stress-voltage.md).
