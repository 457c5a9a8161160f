tahr_ldo load step
* ldo_core at {vdd}, 0.1 -> 10 -> 0.1 mA with 1 us edges, in two copies: into
* 100 pF, which gives undershoot_mv and overshoot_mv against the settled
* output before each edge, and into 10 pF. In both, VOUT must settle within
* +-5 mV over the last 5 us of each 30 us hold, or there is no figure.
.include spice/ldo_core.spice

Vin vin 0 {vdd}
Vref vref_src 0 0.5

* 100 pF
Rref_large vref_src vref_large 10k
Xlarge vin 0 vout_large vref_large vin vin vin fb_large fb_large sns_large sns_large ldo_core
Cload_large vout_large 0 100p
Iload_large vout_large 0 pwl(0 0.1m 10u 0.1m 11u 10m 40u 10m 41u 0.1m 70u 0.1m)

* 10 pF
Rref_small vref_src vref_small 10k
Xsmall vin 0 vout_small vref_small vin vin vin fb_small fb_small sns_small sns_small ldo_core
Cload_small vout_small 0 10p
Iload_small vout_small 0 pwl(0 0.1m 10u 0.1m 11u 10m 40u 10m 41u 0.1m 70u 0.1m)

.control
save v(vout_large) v(vout_small)
tran 5n 70u 0 10n

* settled levels before each edge, and the extremes after them
meas tran before_up avg v(vout_large) from=8u to=10u
meas tran low min v(vout_large) from=10u to=40u
meas tran before_down avg v(vout_large) from=38u to=40u
meas tran high max v(vout_large) from=40u to=70u
let undershoot = (before_up - low)*1e3
let overshoot = (high - before_down)*1e3
meas tran small_before avg v(vout_small) from=8u to=10u
meas tran small_low min v(vout_small) from=10u to=40u
let small_undershoot = (small_before - small_low)*1e3
echo "undershoot_10p_mv = $&small_undershoot"

* settling: peak-to-peak over the last 5 us of each hold, both copies
let worst_swing = 0
foreach copy vout_large vout_small
  meas tran top_high max v($copy) from=35u to=40u
  meas tran bottom_high min v($copy) from=35u to=40u
  meas tran top_low max v($copy) from=65u to=70u
  meas tran bottom_low min v($copy) from=65u to=70u
  let swing_high = (top_high - bottom_high)*1e3
  let swing_low = (top_low - bottom_low)*1e3
  if swing_high gt worst_swing
    let worst_swing = swing_high
  end
  if swing_low gt worst_swing
    let worst_swing = swing_low
  end
end
echo "settle_swing_mv = $&worst_swing"
if worst_swing gt 10
  echo "step: VOUT has not settled within +-5 mV; no figure"
else
  echo "undershoot_mv = $&undershoot"
  echo "overshoot_mv = $&overshoot"
end
.endc
.end
