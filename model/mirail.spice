* mirail behavioural model: the cells' names and ports, built from the Verilog-A modules in model/
* The .model cards come from the fit at each corner (python3 -m mirail.model.bench).

.subckt esd_clamp vdda gnda
NDET vdda det gnda esd_detector_m
NCHAIN vdda det gate gnda on esd_chain_m
NMN vdda gate body gnda esd_mn_m
NBODY vdda on body gnda esd_body_m
.ends esd_clamp

.subckt esd12_clamp vddd gndd
NDET vddd det gndd esd12_detector_m
NCHAIN vddd det gate gndd on esd12_chain_m
NMN vddd gate body gndd esd12_mn_m
NBODY vddd on body gndd esd12_body_m
.ends esd12_clamp

.subckt ground_link gnda gndd
NLINK gnda gndd ground_link_m
.ends ground_link

.subckt level_shifter vddd gndd vdda gnda in out outb
NLS vddd gndd vdda gnda in out outb inb level_shifter_m
.ends level_shifter

* The kit's ESD diode is a compact diode law already, so the model takes the cell itself.
.include ../cells/reverse_diode.spice
