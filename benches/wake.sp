tahr_ldo wake time at 1 mA
.include spice/tahr_ldo.spice
.include spice/ldo_core.spice
.include spice/ldo_seq_cosim.spice

Vin vin 0 {vdd}

* reference, clock and enable through 10 kOhm, 10 ns edges
Vref vref_src 0 0.5
Rref vref_src vref 10k
Vclk clk_src 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u)
Rclk clk_src clk 10k
Ven en_src 0 pwl(0 0 2u 0 2.01u {vdd} 40u {vdd} 40.01u 0)
Ren en_src en 10k

Xdut vin 0 vout vref clk en pgood tahr_ldo

.param plot=0
.csparam plots={plot}

* load
.param rload=1.4k
Cload vout 0 100p
Rload vout 0 {rload}
Cpgood pgood 0 5f

.control
save v(vout) v(pgood) v(en) v(vin)
save v(xdut.xcore.vg) v(xdut.xcore.n1) v(xdut.xcore.xafb.x) v(xdut.fb)
if plots gt 0
  save v(xdut.bias_en) v(xdut.amp_en) v(xdut.pass_en)
end
tran 20n 46u 0 50n

* enable and power-good instants
let en_high = v(en) gt 0.5*v(vin)
let t_en = vecmin(time + 1*(1 - en_high))
let pg_high = v(pgood) gt 0.5*v(vin)
let t_pgood = vecmin(time + 1*(1 - pg_high))

* EN falls at 40 us: the wake figures stop there
let awake = time lt 40u

* last instant outside the 2% band
let outside = abs(v(vout) - 1.4) gt 0.028
let t_last = vecmax(time*outside*awake)
let t_outside_us = (t_last - t_en)*1e6
echo "t_outside_us = $&t_outside_us"

* peak over the whole wake
let after_en = time ge t_en
let vout_peak = vecmax(v(vout)*after_en*awake)
if t_en gt 40u
  echo "wake: EN never rose; no figure"
else
  echo "vout_peak_v = $&vout_peak"
end

* excursion past the rails, EN rising to the end of the run, sleep again included
let rail_excursion = 0
foreach node xdut.xcore.n1 xdut.xcore.xafb.x xdut.xcore.vg xdut.fb vout
  let above = vecmax((v($node) - v(vin))*after_en)
  let below = vecmax(-v($node)*after_en)
  if above gt rail_excursion
    let rail_excursion = above
  end
  if below gt rail_excursion
    let rail_excursion = below
  end
end
if t_en lt 40u
  echo "rail_excursion_v = $&rail_excursion"
end

* waveforms for plots, only when asked
if plots gt 0
  set wr_singlescale
  set wr_vecnames
  wrdata wake.data v(vout) v(xdut.xcore.vg) v(xdut.xcore.n1) v(xdut.xcore.xafb.x) v(pgood)
  wrdata sequence.data v(en) v(xdut.bias_en) v(xdut.amp_en) v(xdut.pass_en) v(pgood) v(vout)
end

if t_pgood ge 40u
  echo "wake: PGOOD never rose; no figure"
else
  let t_pgood_us = (t_pgood - t_en)*1e6
  let pgood_margin_us = (t_pgood - t_last)*1e6
  echo "t_pgood_us = $&t_pgood_us"
  echo "pgood_margin_us = $&pgood_margin_us"
  if t_last ge t_pgood
    echo "wake: VOUT is outside 1.4 V +-2% at or after PGOOD; no figure"
  else
    let t_settle = (t_last - t_en)*1e6
    echo "t_settle_us = $&t_settle"
  end
end
.endc
.end
