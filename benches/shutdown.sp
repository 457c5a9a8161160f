tahr_ldo shutdown current
.include spice/tahr_ldo.spice
.include spice/ldo_core.spice
.include build/seq/ldo_seq_gl.spice

Vin vin 0 {vdd}

* reference, clock and enable through 10 kOhm, 10 ns edges; the clock stops
Vref vref_src 0 {ref_sel > 0.5 ? 0.3 : 0.5}
Rref vref_src vref 10k
Vclk clk_run 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u)
Bclk clk_src 0 v = v(clk_run)*(time < 9.2u ? 1 : 0)
Rclk clk_src clk 10k
Ven en_src 0 0
Ren en_src en 10k

* reference mode and trim code at VIN logic through 10 kOhm
* ref_sel = 1 takes the on-chip reference; the pin is then held at 0.3 V, so
* that a leak from it would show in VOUT
.param ref_sel=0 trim=32
Vselect select_src 0 {vdd*ref_sel}
Rselect select_src select 10k
Vtrim5 trim5_src 0 {vdd*(floor(trim/32) - 2*floor(trim/64))}
Rtrim5 trim5_src trim5 10k
Vtrim4 trim4_src 0 {vdd*(floor(trim/16) - 2*floor(trim/32))}
Rtrim4 trim4_src trim4 10k
Vtrim3 trim3_src 0 {vdd*(floor(trim/8) - 2*floor(trim/16))}
Rtrim3 trim3_src trim3 10k
Vtrim2 trim2_src 0 {vdd*(floor(trim/4) - 2*floor(trim/8))}
Rtrim2 trim2_src trim2 10k
Vtrim1 trim1_src 0 {vdd*(floor(trim/2) - 2*floor(trim/4))}
Rtrim1 trim1_src trim1 10k
Vtrim0 trim0_src 0 {vdd*(floor(trim/1) - 2*floor(trim/2))}
Rtrim0 trim0_src trim0 10k

Xdut vin 0 vout vref clk en pgood select trim5 trim4 trim3 trim2 trim1 trim0 tahr_ldo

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
