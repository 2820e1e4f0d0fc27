* reverse_diode: ground-to-rail diode beside each clamp
* The ground port is not called gnd, which ngspice takes for node 0 even as a subcircuit port.
.subckt reverse_diode rail ground

* The kit's 2 kV ESD diode to VSS with its pad on the rail, so that both its n+ diode and the
* n-well ring's junction to the substrate conduct from the ground to the rail. One cell drops
* 0.93 V at 1.29 A at ss, -40 C, 1.03 V with the 0.04 ohm of wiring on each side. Drawn by
* layout/reverse_diode.py, whose via stacks measure 20 and 25 mohm from the GDS.
XD rail rail ground diodevss_2kv
.ends reverse_diode
