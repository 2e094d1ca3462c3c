* one gm_cell's surroundings for the cell benches: supply, reference, mode drive and the bias block

VVDD VDD 0 {vdd}
IREF VDD IREF 10u
VMODE SMODE 0 {wide*vdd}
RMODE SMODE MODE 1k
xbias VDD 0 IREF MODE mode_buf moden_buf VCM itail1 itail2 itail3 itail4 isf 0 ical isam bias

* The bank's unused shares only need a path to VSS, so a small diode stands in for each cell that would
* take one; the cascoded bank keeps the used share's current apart from their voltages.
xtd2 itail2 itail2 0 0 sg13_lv_nmos w=8u l=8u ng=1 m=1
xtd3 itail3 itail3 0 0 sg13_lv_nmos w=8u l=8u ng=1 m=1
xtd4 itail4 itail4 0 0 sg13_lv_nmos w=8u l=8u ng=1 m=1
