* noise: input-referred noise from 1 kHz to 5 MHz and dynamic range against full scale, both modes

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include fixture.spice
xdut VDD 0 INP INN OUTP OUTN IREF MODE VCM biquad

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
