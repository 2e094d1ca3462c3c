* testbench fixture: leaves, top level, source and load impedances; the deck places xdut

.include ../build/netlist/gm_cell.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/sf_buf.spice
.include ../build/netlist/cap_unit.spice
.include ../build/netlist/cap_bank.spice
.include ../build/netlist/cal_inject.spice
.include ../build/netlist/cal_sample.spice
.include ../netlist/biquad.spice

* previous stage: 1 kohm per side, common mode from the VCM pin
RINP SINP INP 1k
RINN SINN INN 1k

* mode driver through 1 kohm
RMODE SMODE MODE 1k

* next stage
COUTP OUTP 0 1p
COUTN OUTN 0 1p
