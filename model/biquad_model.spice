* gigue-biquad behavioural model: four gm_cell and one sf_buf Verilog-A instances with the filter's own
* capacitors and wire loads (wire_load from netlist/biquad.spice). The deck sets the fitted parameters as
* .param model_g1, model_g3, model_gout, model_cin, model_cout, model_vcm, model_a1, model_a3, model_shift,
* model_rout and model_bcin for one mode and corner; IREF and MODE are kept as pins and not used.

.subckt biquad_model VDD VSS INP INN OUTP OUTN IREF MODE VCM

.model gm_fit gm_cell g1={model_g1} g3={model_g3} gout={model_gout} cin={model_cin} cout={model_cout}
.model buf_fit sf_buf a1={model_a1} a3={model_a3} shift={model_shift} rout={model_rout} cin={model_bcin}

* VCM from the bias block: its DC value behind the pin's 24.5 kohm (vcm bench)
VVCM vcmsrc VSS {model_vcm}
RVCM vcmsrc VCM 24.5k

* the pins that the model does not use, each given a DC path
RVDD VDD VSS 1meg
RIREF IREF VSS 1meg
RMODE MODE VSS 1meg

* node X integrates Gm1 Vin - Gm2 Vy; node Y integrates Gm3 Vx - Gm4 Vy
ngm1 INP INN xp xn VCM VSS gm_fit
ngm2 yn yp xp xn VCM VSS gm_fit
ngm3 xp xn yp yn VCM VSS gm_fit
ngm4 yn yp yp yn VCM VSS gm_fit

xc1p xp VSS cap_cmim w={c1side} l={c1side} m=1
xc1n xn VSS cap_cmim w={c1side} l={c1side} m=1
xc2p yp VSS cap_cmim w={c2side} l={c2side} m=1
xc2n yn VSS cap_cmim w={c2side} l={c2side} m=1

nbuf yp yn OUTP OUTN VSS buf_fit

* the same wire loads as the transistor filter
xwxp xp VSS wire_load route=150
xwxn xn VSS wire_load route=150
xwyp yp VSS wire_load route=150
xwyn yn VSS wire_load route=150
xwinp INP VSS wire_load route=50
xwinn INN VSS wire_load route=50
xwoutp OUTP VSS wire_load route=50
xwoutn OUTN VSS wire_load route=50
xwvcm VCM VSS wire_load route=250
.ends biquad_model
