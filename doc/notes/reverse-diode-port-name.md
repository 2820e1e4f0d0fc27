# The reverse diode's ground port was node 0

The first cut of cells/reverse_diode.spice named its ground port gnd. ngspice takes gnd for its global ground even as a subcircuit port, so every reverse diode's anode sat on node 0, which in the stress decks is the pad the stress returns from. The expanded netlist showed it (`d.xout.xdiode.xd.diodevss_2kv 0 xout.vdda_diode_port`).

In the stress matrix a -2 kV VDDA-to-GNDD stress then put 1.29 A through the VDDA diode and only 0.05 A through the ground link, and +2 kV VDDA to VDDD pushed 1.17 A backwards through esd12_clamp, which lifted the level shifter's thin oxide to 3.17 V at ss_hot. The model's oxide error read 21 % at tt for the same reason.

## Fix

The port is called ground, with a comment in the cell. With it every cross-domain case carries its current through the link and the negative cases through the diodes, and the matrix's worst thin oxide is 2.21 V (ss_hot, matrix bench, extracted VDDA core and schematic VDDD clamp). mirail/oxide.py treats gnd as node 0 as well, so a device table read from a cell cannot hide the same slip.
