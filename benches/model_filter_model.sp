* model_filter_model: the model filter, driven and loaded as the transistor filter is. The including deck sets
* .param wide, peak, freq, peak2 and freq2, and the fitted model_* parameters of one mode.

VMVDD MVDD 0 {vdd}
xmodel MVDD 0 MINP MINN MOUTP MOUTN MIREF MMODE MVCM biquad_model

* previous stage: 1 kohm per side, common mode from the model's VCM
VMINP MSINP MTINP dc 0 ac 0.5 sin(0 {peak} {freq})
VMINP2 MTINP MVCM dc 0 sin(0 {peak2} {freq2})
VMINN MSINN MTINN dc 0 ac 0.5 180 sin(0 {-peak} {freq})
VMINN2 MTINN MVCM dc 0 sin(0 {-peak2} {freq2})
RMINP MSINP MINP 1k
RMINN MSINN MINN 1k

* next stage
CMOUTP MOUTP 0 1p
CMOUTN MOUTN 0 1p
