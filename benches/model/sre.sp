model bench: slew path, VG held, VOUT falling
.include "@HEADER@"
.include "@NETLIST@"

Vin vin 0 {vdd}
Xbias vin 0 vin vin vin vin ib_sre ldo_bias
Xsre vin 0 vin ib_sre vout vg ldo_sre
Vvg vg 0 dc @VG@
Vout vout 0 dc @VOUT@ ac 0 pwl(0 @VOUT@ 1u @VOUT@ 1.2u @VOUT_LOW@ 2u @VOUT_LOW@)
Cw_vg vg 0 @CW_VG@

.control
save v(vout) i(vvg) i(vout)
set wr_singlescale
set wr_vecnames

* Ca, and the corner that Ra sets with it
alter vout acmag = 1
ac dec 20 1k 100meg
wrdata sre_ac.data i(vout)

* pull-down current against VOUT's drop
alter vout acmag = 0
tran 1n 1.25u 0 1n
wrdata sre_tran.data v(vout) i(vvg)
echo "sre_done = 1"
.endc
.end
