tahr_ldo wake time at 1 mA
.include spice/tahr_ldo.spice
.include spice/ldo_core.spice
.include spice/ldo_seq_cosim.spice

Vin vin 0 {vdd}

* reference, clock and enable through 10 kOhm, 10 ns edges
Vref vref_src 0 {ref_sel > 0.5 ? 0.3 : 0.5}
Rref vref_src vref 10k
Vclk clk_src 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u)
Rclk clk_src clk 10k
Ven en_src 0 pwl(0 0 2u 0 2.01u {vdd} 40u {vdd} 40.01u 0)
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

.param plot=0
.csparam plots={plot}

* load
.param rload=1.4k
Cload vout 0 100p
Rload vout 0 {rload}
Cpgood pgood 0 5f

.control
save v(vout) v(pgood) v(en) v(vin) i(vin)
save v(xdut.xcore.vg) v(xdut.xcore.n1) v(xdut.xcore.xafb.x) v(xdut.fb) v(xdut.vref_core)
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

* reference that the core takes while awake
meas tran vref_core avg v(xdut.vref_core) from=30u to=40u
echo "vref_core_v = $&vref_core"

* supply current after PGOOD, settled; the quiescent current at no load
meas tran supply avg i(vin) from=34u to=39u
meas tran vout_idle avg v(vout) from=34u to=39u
if (t_pgood ge 34u) | (abs(vout_idle - 1.4) gt 0.028)
  echo "wake: VOUT is not regulated after PGOOD in the current's window; no figure"
else
  let supply_ua = -supply*1e6
  echo "supply_ua = $&supply_ua"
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
