tahr_ldo function: wake at no load, then a slow load ramp
* The whole macro, its sequencer in d_cosim, wakes from EN at no load into
* 100 pF; after PGOOD the load ramps slowly, 0 -> 10 mA over 2 ms, holds, and
* back to 0 over 2 ms, so that the figure is the regulation itself (load steps
* are the step bench's). Prints the worst error of VOUT from 1.4 V from PGOOD
* on (vout_err_pct); without PGOOD there is no figure.
.include spice/tahr_ldo.spice
.include spice/ldo_core.spice
.include spice/ldo_seq_cosim.spice

Vin vin 0 {vdd}

* reference, clock and enable through 10 kOhm, 10 ns edges
Vref vref_src 0 0.5
Rref vref_src vref 10k
Vclk clk_src 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u)
Rclk clk_src clk 10k
Ven en_src 0 pwl(0 0 2u 0 2.01u {vdd})
Ren en_src en 10k

Xdut vin 0 vout vref clk en pgood tahr_ldo

* load: 100 pF, the ramp, and the power-good input of the next stage
Cload vout 0 100p
Iload vout 0 pwl(0 0 30u 0 2030u 10m 2050u 10m 4050u 0)
Cpgood pgood 0 5f

.control
save v(vout) v(pgood) v(vin) v(xdut.xcore.vg)
tran 20n 4080u 0 50n

* power-good
let high = v(pgood) gt 0.5*v(vin)
let t_pgood = vecmin(time + 1*(1 - high))
if t_pgood gt 4080u
  echo "function: PGOOD never rose; no figure"
else
  let t_pgood_us = t_pgood*1e6
  echo "t_pgood_us = $&t_pgood_us"
  meas tran vout_max max v(vout) from=$&t_pgood to=4080u
  meas tran vout_min min v(vout) from=$&t_pgood to=4080u
  meas tran vout_peak max v(vout) from=0 to=$&t_pgood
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
  echo "vout_peak_v = $&vout_peak"
  echo "vout_idle_v = $&vout_idle"
  echo "vin_minus_vg_idle_v = $&headroom"
  echo "vout_err_pct = $&worst"
end
.endc
.end
