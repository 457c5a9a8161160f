tahr_ldo line transient
.include spice/ldo_core.spice

.param iload=10m cload=100p plot=0
.csparam plots={plot}

* VIN from the corner's supply to 1.65 V, then 1.65 -> 1.95 -> 1.65 V, each edge in 1 us
Vin vin 0 pwl(0 {vdd} 2u {vdd} 3u 1.65 10u 1.65 11u 1.95 30u 1.95 31u 1.65 50u 1.65)
Vref vref_src 0 0.5
Rref vref_src vref 10k

* core with both loops closed
Xdut vin 0 vout vref vin vin vin fb fb sns sns ldo_core
Cload vout 0 {cload}
Iload vout 0 {iload}

.control
save v(vout) v(vin) v(xdut.vg) v(xdut.n1) v(xdut.xafb.x)
tran 5n 50u 0 10n

* settled levels before each edge
meas tran before_up avg v(vout) from=8u to=10u
meas tran before_down avg v(vout) from=28u to=30u

* peak deviation after each edge, signed as VOUT moves
meas tran up_high max v(vout) from=10u to=30u
meas tran up_low min v(vout) from=10u to=30u
meas tran down_high max v(vout) from=30u to=50u
meas tran down_low min v(vout) from=30u to=50u
let rise = up_high - before_up
let fall = up_low - before_up
let line_up = rise
if abs(fall) gt abs(rise)
  let line_up = fall
end
let rise = down_high - before_down
let fall = down_low - before_down
let line_down = rise
if abs(fall) gt abs(rise)
  let line_down = fall
end

* settling: VOUT still within 5 mV over the last 2 us of each hold
meas tran top_high max v(vout) from=28u to=30u
meas tran bottom_high min v(vout) from=28u to=30u
meas tran top_low max v(vout) from=48u to=50u
meas tran bottom_low min v(vout) from=48u to=50u
let swing = (top_high - bottom_high)*1e3
if (top_low - bottom_low)*1e3 gt swing
  let swing = (top_low - bottom_low)*1e3
end
echo "settle_swing_mv = $&swing"

* waveforms for plots, only when asked
if plots gt 0
  set wr_singlescale
  set wr_vecnames
  wrdata line.data v(vout) v(vin) v(xdut.vg) v(xdut.n1) v(xdut.xafb.x)
end

* figures
let shift = (before_down - before_up)*1e3
echo "line_shift_mv = $&shift"
if swing gt 5
  echo "line: VOUT has not settled within 5 mV at the end of a hold; no figure"
else
  let up_mv = line_up*1e3
  let down_mv = line_down*1e3
  echo "line_up_mv = $&up_mv"
  echo "line_down_mv = $&down_mv"
end
.endc
.end
