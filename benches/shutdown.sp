tahr_ldo shutdown current
.include spice/tahr_ldo.spice
.include spice/ldo_core.spice
.include build/seq/ldo_seq_gl.spice

Vin vin 0 {vdd}

* reference, clock and enable through 10 kOhm, 10 ns edges; the clock stops
Vref vref_src 0 0.5
Rref vref_src vref 10k
Vclk clk_run 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u)
Bclk clk_src 0 v = v(clk_run)*(time < 9.2u ? 1 : 0)
Rclk clk_src clk 10k
Ven en_src 0 0
Ren en_src en 10k

Xdut vin 0 vout vref clk en pgood tahr_ldo

* resolve the logic cells' inner nodes
* Their charge is below the default chgtol; gear with 0.1 fC resolves each
* clock edge's charge at the input cell with steps of up to 5 ns.
.option method=gear chgtol=1e-16

* load
Cload vout 0 100p
Cpgood pgood 0 5f

.control
save v(vout) v(pgood) i(vin)
tran 1n 16u 0 5n
meas tran running avg i(vin) from=3u to=9u
meas tran stopped avg i(vin) from=11u to=16u
meas tran vout_sleep avg v(vout) from=3u to=16u
let ishdn = -running*1e6
let ishdn_stopped = -stopped*1e6
let clock_share = (stopped - running)*1e9
let vout_sleep_mv = vout_sleep*1e3
echo "vout_sleep_mv = $&vout_sleep_mv"
echo "ishdn_stopped_ua = $&ishdn_stopped"
echo "clock_share_na = $&clock_share"
echo "ishdn_ua = $&ishdn"
.endc
.end
