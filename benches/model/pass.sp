model bench: pass device, gate and divider, VOUT held
.include "@HEADER@"
.include "@NETLIST@"

Vin vin 0 {vdd}
Xpass vin 0 vin vin vg vout fb ldo_pass
Vvg vg 0 dc {vdd} ac 0
Vout vout 0 dc @VOUT@ ac 0
Cw_vg vg 0 @CW_VG@
Cw_fb fb 0 @CW_FB@

.control
save v(fb) i(vvg) i(vout)
set wr_singlescale
set wr_vecnames

* divider alone, Mp off
op
let level = v(fb)
echo "divider_fb = $&level"
let level = i(vout)
echo "divider_current = $&level"

* gate sweep
dc vvg 0 @VIN@ 2m
wrdata pass_gate.data i(vout)

* output sweep at the heavy load
alter vvg dc = @VG_HEAVY@
dc vout @VOUT_FROM@ @VOUT_TO@ 10m
wrdata pass_output.data i(vout)

* gm3 and the gate's capacitance at both loads
alter vvg acmag = 1
ac lin 1 1meg 1meg
wrdata pass_gate_heavy.data i(vvg) i(vout)
alter vvg dc = @VG_LIGHT@
ac lin 1 1meg 1meg
wrdata pass_gate_light.data i(vvg) i(vout)

* divider's transfer
alter vvg acmag = 0
alter vout acmag = 1
ac lin 1 10meg 10meg
wrdata pass_divider.data v(fb)
echo "pass_done = 1"
.endc
.end
