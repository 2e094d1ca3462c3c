* cell_dc: differential DC transfer of one gm_cell, fed by the bias block, both modes

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/gm_cell.spice
.include ../build/netlist/bias.spice

.param vdd=1.2 wide=0
.include cell_bias.spice
xcell VDD 0 INP INN OUTP OUTN VCM itail1 mode_buf moden_buf cmfb cmfb gm_cell

* tail current: a copy of the sink at the cell's own itail and tail voltages, because the devices of an
* extracted cell are renumbered and can't be probed (its nets keep their names)
EGATE copygate 0 itail1 0 1
EDRAIN copydrain 0 xcell.tail 0 1
VTAIL copydrain copysink 0
xcopy copysink copygate 0 0 sg13_lv_nmos w=192u l=8u ng=24 m=1

* the follower's share, unused here, as the other shares
xsd isf isf 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1

* inputs at VCM +- vid/2; outputs held at a copy of VCM, so the divider carries no output current
VID VIDN 0 0
EINP INP VCM VIDN 0 0.5
EINN INN VCM VIDN 0 -0.5
ECM VCMX 0 VCM 0 1
VOP OUTP VCMX 0
VON OUTN VCMX 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

alterparam wide=0
reset
dc VID -0.3 0.3 0.002
let vid = v(VIDN)
let iod = i(VOP)-i(VON)
wrdata cell_dc_narrow.txt vid iod
op
let itail_narrow = i(VTAIL)
print itail_narrow

alterparam wide=1
reset
dc VID -0.3 0.3 0.002
let vid = v(VIDN)
let iod = i(VOP)-i(VON)
wrdata cell_dc_wide.txt vid iod
op
let itail_wide = i(VTAIL)
print itail_wide
.endc
.end
