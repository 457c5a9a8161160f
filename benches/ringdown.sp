tahr_ldo no-load ring-down
.include spice/ldo_core.spice

Vin vin 0 {vdd}
Vref vref_src 0 0.5

* 100 pF
Rref_large vref_src vref_large 10k
Xlarge vin 0 vout_large vref_large vin vin vin fb_large fb_large sns_large sns_large ldo_core
Cload_large vout_large 0 100p
Iload_large vout_large 0 pwl(0 0 5u 0 5.1u 50u 7u 50u 7.1u 0)

* 10 pF
Rref_small vref_src vref_small 10k
Xsmall vin 0 vout_small vref_small vin vin vin fb_small fb_small sns_small sns_small ldo_core
Cload_small vout_small 0 10p
Iload_small vout_small 0 pwl(0 0 5u 0 5.1u 50u 7u 50u 7.1u 0)

.control
save v(vout_large) v(vout_small)
tran 2n 17.1u 0 5n

* 100 pF
meas tran settled_large avg v(vout_large) from=3u to=5u
meas tran peak_large max v(vout_large) from=7.1u to=17.1u
meas tran top_large max v(vout_large) from=12.1u to=17.1u
meas tran bottom_large min v(vout_large) from=12.1u to=17.1u
let overshoot_large = (peak_large - settled_large)*1e3
let swing_large = (top_large - bottom_large)*1e3
echo "ring_overshoot_100p_mv = $&overshoot_large"
echo "ring_swing_100p_mv = $&swing_large"

* 10 pF
meas tran settled_small avg v(vout_small) from=3u to=5u
meas tran peak_small max v(vout_small) from=7.1u to=17.1u
meas tran top_small max v(vout_small) from=12.1u to=17.1u
meas tran bottom_small min v(vout_small) from=12.1u to=17.1u
let overshoot_small = (peak_small - settled_small)*1e3
let swing_small = (top_small - bottom_small)*1e3
echo "ring_overshoot_10p_mv = $&overshoot_small"
echo "ring_swing_10p_mv = $&swing_small"
.endc
.end
