ground link: leakage at a 0.3 V ground offset either way, and link voltage at 1.29 A

* offset, +0.3 V then -0.3 V through 10 ohm with 1 us edges, 40 us holds
Vdrive drive 0 pwl(0 0 1u 0.3 41u 0.3 42u -0.3 82u -0.3)
Rsrc drive src 10
Vsense src gnda 0
Xlink gnda 0 ground_link

* stress, 1.29 A ramped in 1 us and held 1 us, through a copy of the link each way
Ipos 0 pos pwl(0 0 1u 1.29 2u 1.29 3u 0)
Xpos pos 0 ground_link
Ineg 0 neg pwl(0 0 1u 1.29 2u 1.29 3u 0)
Xneg 0 neg ground_link

.control
tran 20n 82u
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata glink.dat v(gnda) i(vsense)
wrdata glink_stress.dat v(pos) v(neg)
.endc

.end
