* model_cells: DC sweeps and small-signal admittances of one gm_cell and the follower, fed by the bias block,
* for the model fit. The model command includes this after the corner's header, cells, .param wide and
* benches/cell_bias.spice.

* one differential input, VIDN, for the cell and the follower: VCM -+ vid/2, each side through a sense source
VID VIDN 0 dc 0 ac 1
ECM VCMX 0 VCM 0 1
EINP INPX VCMX VIDN 0 0.5
EINN INNX VCMX VIDN 0 -0.5
VSIP INPX INP 0
VSIN INNX INN 0
EBIP BINPX VCMX VIDN 0 0.5
EBIN BINNX VCMX VIDN 0 -0.5
VSBP BINPX BINP 0
VSBN BINNX BINN 0

* gm_cell outputs held at VCM -+ vod/2; i(VOP) is the current out of outp
VOD VODN 0 dc 0 ac 0
EOP OPX VCMX VODN 0 0.5
EON ONX VCMX VODN 0 -0.5
VOP OUTP OPX 0
VON OUTN ONX 0
xcell VDD 0 INP INN OUTP OUTN VCM itail1 mode_buf moden_buf cmfb cmfb gm_cell

* the follower with its output load and a test current into outp through 1 Mohm
xbuf VDD 0 BINP BINN BOUTP BOUTN isf sf_buf
* the next stage's 1 pF a side
CBP BOUTP 0 1p
CBN BOUTN 0 1p
VTEST TESTX 0 dc 0
RTEST TESTX BOUTP 1meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* transfer of the cell and the follower against the input
dc VID -0.3 0.3 0.002
let vid = v(VIDN)
let iod = i(VOP)-i(VON)
let bod = v(BOUTP)-v(BOUTN)
let boc = (v(BOUTP)+v(BOUTN))/2
let bic = v(VCM)
wrdata model_transfer.txt vid iod bod boc bic

* the cell's output conductance
dc VOD -0.1 0.1 0.005
let vod = v(VODN)
let iod = i(VOP)-i(VON)
wrdata model_output.txt vod iod

* the follower's output resistance
dc VTEST -2 2 0.5
let itest = (v(TESTX)-v(BOUTP))/1meg
let vout = v(BOUTP)
wrdata model_follower_out.txt itest vout

* input and output capacitances at 1 MHz
ac lin 1 1meg 1meg
let cin_cell = imag(i(VSIP))/(2*pi*1e6*0.5)
let cin_buf = imag(i(VSBP))/(2*pi*1e6*0.5)
print cin_cell cin_buf
alter VID ac=0
alter VOD ac=1
ac lin 1 1meg 1meg
let cout_cell = -imag(i(VOP))/(2*pi*1e6*0.5)
print cout_cell

op
print v(VCM)
.endc
