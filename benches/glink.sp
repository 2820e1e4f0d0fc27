ground link: leakage at a 0.3 V ground offset either way, link voltage at 1.29 A, and the wells' substrate junctions
.include $ROOT/build/gds/ground_link_wells.spice

* Every copy of the link sits behind 0.04 ohm on each side, the series budget that the
* whole-chip benches carry for its wiring and n-well taps (python3 -m mirail.link_gds).

* offset, +0.3 V then -0.3 V through 10 ohm with 1 us edges, 40 us holds
Vdrive drive 0 pwl(0 0 1u 0.3 41u 0.3 42u -0.3 82u -0.3)
Rsrc drive src 10
Vsense src gnda 0
XRA gnda link_a Rparasitic R=0.04
Xlink link_a link_d ground_link
XRD link_d 0 Rparasitic R=0.04

* stress, 1.29 A ramped in 1 us and held 1 us, through a copy of the link each way
Ipos 0 pos pwl(0 0 1u 1.29 2u 1.29 3u 0)
XRPA pos pos_a Rparasitic R=0.04
Xpos pos_a pos_d ground_link
XRPD pos_d 0 Rparasitic R=0.04
Ineg 0 neg pwl(0 0 1u 1.29 2u 1.29 3u 0)
XRNA neg_a 0 Rparasitic R=0.04
Xneg neg_a neg_d ground_link
XRND neg_d neg Rparasitic R=0.04

* Substrate junctions of the four n-wells, the kit's n-well to substrate diode at each well's
* drawn area and perimeter, with the substrate at GNDA and then at GNDD. The wells are copied
* through buffers, so that the junctions do not load the link whose current is the leakage.
* dsub_2kv_mod is the well junction of the kit's diodevdd_2kv, which hands it area in um2 and
* perimeter in um (sub_A and sub_P). It has no sidewall terms, so only the area counts.
Ewell_a1 well_a1 0 link_a 0 1
Ewell_a2 well_a2 0 xlink.mid_a 0 1
Ewell_b1 well_b1 0 link_d 0 1
Ewell_b2 well_b2 0 xlink.mid_b 0 1
Esub sub_gnda 0 gnda 0 1
Vja1 sub_gnda ja1 0
Dja1 ja1 well_a1 dsub_2kv_mod area={well_a1_area} pj={well_a1_perimeter}
Vja2 sub_gnda ja2 0
Dja2 ja2 well_a2 dsub_2kv_mod area={well_a2_area} pj={well_a2_perimeter}
Vjb1 sub_gnda jb1 0
Djb1 jb1 well_b1 dsub_2kv_mod area={well_b1_area} pj={well_b1_perimeter}
Vjb2 sub_gnda jb2 0
Djb2 jb2 well_b2 dsub_2kv_mod area={well_b2_area} pj={well_b2_perimeter}
Vka1 0 ka1 0
Dka1 ka1 well_a1 dsub_2kv_mod area={well_a1_area} pj={well_a1_perimeter}
Vka2 0 ka2 0
Dka2 ka2 well_a2 dsub_2kv_mod area={well_a2_area} pj={well_a2_perimeter}
Vkb1 0 kb1 0
Dkb1 kb1 well_b1 dsub_2kv_mod area={well_b1_area} pj={well_b1_perimeter}
Vkb2 0 kb2 0
Dkb2 kb2 well_b2 dsub_2kv_mod area={well_b2_area} pj={well_b2_perimeter}

.control
tran 20n 82u
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata glink.dat v(gnda) i(vsense)
wrdata glink_stress.dat v(pos) v(neg)
wrdata glink_wells.dat i(vja1) i(vja2) i(vjb1) i(vjb2) i(vka1) i(vka2) i(vkb1) i(vkb2)
.endc

.end
