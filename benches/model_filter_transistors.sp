* model_filter_transistors: the transistor filter for the model comparisons, as the hd3 bench drives and loads it.
* The including deck sets .param wide, peak and freq (first tone, per side) and peak2 and freq2 (second tone).

VVDD VDD 0 {vdd}
IREF VDD IREF 10u
VMODE SMODE 0 {wide*vdd}
RMODE SMODE MODE 1k
xdut VDD 0 INP INN OUTP OUTN IREF MODE VCM biquad

* previous stage: 1 kohm per side, common mode from the VCM pin
VINP SINP TINP dc 0 ac 0.5 sin(0 {peak} {freq})
VINP2 TINP VCM dc 0 sin(0 {peak2} {freq2})
VINN SINN TINN dc 0 ac 0.5 180 sin(0 {-peak} {freq})
VINN2 TINN VCM dc 0 sin(0 {-peak2} {freq2})
RINP SINP INP 1k
RINN SINN INN 1k

* next stage
COUTP OUTP 0 1p
COUTN OUTN 0 1p
