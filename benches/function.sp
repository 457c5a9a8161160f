tahr_ldo function: wake at no load, then load ramps
.include spice/tahr_ldo.spice
.include spice/ldo_core.spice
.include spice/ldo_seq_cosim.spice

.param plot=0
.csparam plots={plot}

Vin vin 0 {vdd}

* reference, clock and enable through 10 kOhm, 10 ns edges
Vref vref_src 0 {ref_sel > 0.5 ? 0.3 : 0.5}
Rref vref_src vref 10k
Vclk clk_src 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u)
Rclk clk_src clk 10k
Ven en_src 0 pwl(0 0 2u 0 2.01u {vdd})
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

* load: 100 pF, the ramps, and the power-good input of the next stage
Cload vout 0 100p
Iload vout 0 pwl(0 0 30u 0 80u 10m 130u 10m 180u 0)
Cpgood pgood 0 5f

.control
save v(vout) v(pgood) v(en) v(vin)
save v(xdut.xcore.vg) v(xdut.xcore.n1) v(xdut.xcore.xafb.x)
tran 20n 230u 0 50n

* enable and power-good instants
let en_high = v(en) gt 0.5*v(vin)
let t_en = vecmin(time + 1*(1 - en_high))
let high = v(pgood) gt 0.5*v(vin)
let t_pgood = vecmin(time + 1*(1 - high))

* waveforms for plots, only when asked
if plots gt 0
  set wr_singlescale
  set wr_vecnames
  wrdata function.data v(vout) v(xdut.xcore.vg) v(xdut.xcore.n1) v(xdut.xcore.xafb.x) v(pgood)
end

if t_pgood gt 230u
  echo "function: PGOOD never rose; no figure"
else
  let t_pgood_us = t_pgood*1e6
  echo "t_pgood_us = $&t_pgood_us"

  * peak over the whole wake, EN to PGOOD
  let waking = (time ge t_en)*(time le t_pgood)
  let vout_peak = vecmax(v(vout)*waking)
  echo "vout_peak_v = $&vout_peak"

  * regulation from PGOOD on
  meas tran vout_max max v(vout) from=$&t_pgood to=230u
  meas tran vout_min min v(vout) from=$&t_pgood to=230u
  meas tran vout_idle avg v(vout) from=25u to=30u
  meas tran vg_idle avg v(xdut.xcore.vg) from=25u to=30u
  meas tran vin_idle avg v(vin) from=25u to=30u
  let high_err = (vout_max - 1.4)/1.4*100
  let low_err = (vout_min - 1.4)/1.4*100
  let worst = high_err
  if abs(low_err) gt abs(high_err)
    let worst = low_err
  end
  let headroom = vin_idle - vg_idle
  echo "vout_idle_v = $&vout_idle"
  echo "vin_minus_vg_idle_v = $&headroom"
  echo "vout_err_pct = $&worst"
end
.endc
.end
