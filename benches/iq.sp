tahr_ldo quiescent current
.include spice/tahr_ldo.spice
.include spice/ldo_core.spice
.include build/seq/ldo_seq_gl.spice

Vin vin 0 {vdd}

* reference, clock and enable through 10 kOhm, 10 ns edges
Vref vref_src 0 {ref_sel > 0.5 ? 0.3 : 0.5}
Rref vref_src vref 10k
Vclk clk_src 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u)
Rclk clk_src clk 10k
Ven en_src 0 pwl(0 0 1u 0 1.01u {vdd})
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
* Their charge is below the default chgtol, so trapezoidal steps of 1 ns or
* more skip or double counter edges; gear with a charge tolerance of 0.1 fC
* counts right at steps of up to 5 ns.
.option method=gear chgtol=1e-16

* no load
Cload vout 0 100p
Cpgood pgood 0 5f

.control
save v(vout) v(pgood) v(vin) i(vin)
tran 1n 32u 0 5n
let pg_high = v(pgood) gt 0.5*v(vin)
let t_pgood = vecmin(time + 1*(1 - pg_high))
meas tran supply avg i(vin) from=28u to=32u
meas tran vout_idle avg v(vout) from=28u to=32u
echo "vout_idle_v = $&vout_idle"
* EN at 1 us: two synchroniser edges and 24 counted ones put PGOOD at 26.5 us
let t_pgood_us = t_pgood*1e6
echo "t_pgood_us = $&t_pgood_us"
if (t_pgood lt 26u) | (t_pgood gt 27u)
  echo "iq: PGOOD is not at its count before the window; no figure"
else
  if abs(vout_idle - 1.4) gt 0.028
    echo "iq: VOUT is not regulated in the window; no figure"
  else
    let iq = -supply*1e6
    echo "iq_ua = $&iq"
  end
end
.endc
.end
