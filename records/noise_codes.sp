* noise_codes: the noise bench's figures with the capacitor banks at another code than the reset code

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../benches/fixture.spice
.param code=58
.param b6={floor(code/64)} b5={floor(code/32)-2*floor(code/64)} b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)}
.param b0={code-2*floor(code/2)}
VB6 c6 0 {b6*vdd}
VB5 c5 0 {b5*vdd}
VB4 c4 0 {b4*vdd}
VB3 c3 0 {b3*vdd}
VB2 c2 0 {b2*vdd}
VB1 c1 0 {b1*vdd}
VB0 c0 0 {b0*vdd}
xdut VDD 0 INP INN OUTP OUTN IREF MODE VCM c6 c5 c4 c3 c2 c1 c0 0 0 0 0 0 0 dec biquad_cal

.param vdd=1.2 wide=0
VVDD VDD 0 {vdd}
IREF VDD IREF 10u
VMODE SMODE 0 {wide*vdd}

* one differential source: SINP follows SINN, which sits on VCM
VIN SINP SINN dc 0 ac 1
VREF SINN VCM 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* full scale 80 mVppd (narrow) and 160 mVppd (wide), as rms
alterparam wide=0
reset
noise v(OUTP,OUTN) VIN dec 20 1k 5meg
setplot noise2
let noise_narrow_uv = inoise_total*1e6
let dr_narrow_db = 20*log10(0.08/(2*sqrt(2))/inoise_total)
print noise_narrow_uv dr_narrow_db
setplot noise1
wrdata noise_narrow.txt inoise_spectrum

alterparam wide=1
reset
noise v(OUTP,OUTN) VIN dec 20 1k 5meg
setplot noise4
let noise_wide_uv = inoise_total*1e6
let dr_wide_db = 20*log10(0.16/(2*sqrt(2))/inoise_total)
print noise_wide_uv dr_wide_db
setplot noise3
wrdata noise_wide.txt inoise_spectrum
.endc
.end
