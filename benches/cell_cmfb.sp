* cell_cmfb: common-mode loop gain of one gm_cell by Tian's double injection at its cmfb/pgate, both modes
* Each output carries its own half of node Y: half of C2, half of the route and half of the gates that sit on it.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../build/netlist/gm_cell.spice
.include ../build/netlist/bias.spice
.include ../build/netlist/sf_buf.spice

* vac = 1 injects the voltage, 0 the current
.param vdd=1.2 wide=0 vac=1
VVDD VDD 0 {vdd}
IREF VDD IREF 10u
VMODE SMODE 0 {wide*vdd}
RMODE SMODE MODE 1k
xbias VDD 0 IREF MODE mode_buf moden_buf VCM itail1 itail2 itail3 itail4 isf 0 ical isam bias

* the cell under test, its inputs on the common mode as node X holds them
xdut VDD 0 VCM VCM OUTP OUTN VCM itail1 mode_buf moden_buf cmfb pgate gm_cell

* probe: Vi from the amplifier output (cmfb) to the load gates (pgate), Ii into the load gates;
* the pgate join carries its 60 um of estimated route
VI pgate cmfb dc 0 ac {vac}
xwpg pgate 0 cparasitic c=130f
II 0 pgate dc 0 ac {1-vac}

* half of node Y per output: C2 at half its area (side 53.4 um / sqrt 2) and half of 10 fF + 600 fF of route
xc2p OUTP 0 cap_cmim w=37.76u l=37.76u m=1
xc2n OUTN 0 cap_cmim w=37.76u l=37.76u m=1
xwp OUTP 0 cparasitic c=305f
xwn OUTN 0 cparasitic c=305f

* the gates on node Y are one input side each of Gm2 and Gm4 and the follower: one cell's inputs stand for
* half of the cells, and the follower is taken whole (about 5 fF more than half, 0.2 % of the node)
xgates VDD 0 OUTP OUTN gatep gaten VCM itail2 mode_buf moden_buf gatecm gatecm gm_cell
xc2gp gatep 0 cap_cmim w=37.76u l=37.76u m=1
xc2gn gaten 0 cap_cmim w=37.76u l=37.76u m=1
xbuf VDD 0 OUTP OUTN BUFP BUFN isf sf_buf
CBUFP BUFP 0 1p
CBUFN BUFN 0 1p

* the bank's other shares run into diodes as the other cells would take them
xtd3 itail3 itail3 0 0 sg13_lv_nmos w=8u l=8u ng=1 m=1
xtd4 itail4 itail4 0 0 sg13_lv_nmos w=8u l=8u ng=1 m=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* files tian_MODE_v.txt and tian_MODE_i.txt
foreach wide 0 1
  foreach vac 1 0
    alterparam wide=$wide
    alterparam vac=$vac
    reset
    ac dec 40 1k 2g
    set mode = narrow
    if $wide = 1
      set mode = wide
    end
    set kind = i
    if $vac = 1
      set kind = v
    end
    wrdata tian_{$mode}_{$kind}.txt v(pgate) i(vi)
  end
end
.endc
.end
