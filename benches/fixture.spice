* testbench fixture: leaves, top level, source and load impedances; the deck places xdut

.include ../build/netlist/gm_cell.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/sf_buf.spice
.include ../build/netlist/cap_unit.spice
.include ../build/netlist/cap_bank.spice
.include ../build/netlist/cal_inject.spice
.include ../build/netlist/cal_follower.spice
.include ../build/netlist/det_bias.spice
.include ../build/netlist/det_preamp.spice
.include ../build/netlist/det_sample.spice
.include ../build/netlist/det_cross.spice
.include ../build/netlist/det_gain.spice
.include ../build/netlist/det_store.spice
.include ../build/netlist/det_latch.spice
.include ../build/netlist/det_inv.spice
.include ../build/netlist/det_delay.spice
.include ../build/netlist/det_lag.spice
.include ../build/netlist/det_nor2.spice
.include ../build/netlist/det_nand3.spice
.include ../build/netlist/det_oai21.spice
.include ../netlist/biquad.spice

* previous stage: 1 kohm per side, common mode from the VCM pin
RINP SINP INP 1k
RINN SINN INN 1k

* mode driver through 1 kohm
RMODE SMODE MODE 1k

* next stage
COUTP OUTP 0 1p
COUTN OUTN 0 1p
