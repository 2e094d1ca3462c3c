* cmfb: common-mode loop gain of each integrating node by Tian's double injection, both modes
* Both cells of a node are broken at cmfb/pgate and driven alike, so the node's whole loop is open.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include fixture.spice
* reset code 58 and the calibration idle, as in biquad
xdut VDD 0 INP INN OUTP OUTN IREF MODE VCM cmfb1 pgate1 cmfb2 pgate2 cmfb3 pgate3 cmfb4 pgate4
+ 0 VDD VDD VDD 0 VDD 0 0 0 0 0 0 0 decision biquad_core

* nodex = 1 opens node X (cells 1 and 2), 0 opens node Y (cells 3 and 4); vac = 1 injects the voltage, 0 the current
.param vdd=1.2 wide=0 nodex=1 vac=1
VVDD VDD 0 {vdd}
IREF VDD IREF 10u
VMODE SMODE 0 {wide*vdd}
VINP SINP VCM 0
VINN SINN VCM 0

* probes: Vi from the amplifier output (cmfb) to the load gates (pgate), Ii into the load gates
VI1 pgate1 cmfb1 dc 0 ac {nodex*vac}
II1 0 pgate1 dc 0 ac {nodex*(1-vac)}
VI2 pgate2 cmfb2 dc 0 ac {nodex*vac}
II2 0 pgate2 dc 0 ac {nodex*(1-vac)}
VI3 pgate3 cmfb3 dc 0 ac {(1-nodex)*vac}
II3 0 pgate3 dc 0 ac {(1-nodex)*(1-vac)}
VI4 pgate4 cmfb4 dc 0 ac {(1-nodex)*vac}
II4 0 pgate4 dc 0 ac {(1-nodex)*(1-vac)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* files tian_NODE_MODE_v.txt and tian_NODE_MODE_i.txt
foreach wide 0 1
  foreach nodex 1 0
    foreach vac 1 0
      alterparam wide=$wide
      alterparam nodex=$nodex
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
      if $nodex = 1
        wrdata tian_x_{$mode}_{$kind}.txt v(pgate1) i(vi1)
      else
        wrdata tian_y_{$mode}_{$kind}.txt v(pgate3) i(vi3)
      end
    end
  end
end
.endc
.end
