tahr_ldo quiescent current
.include spice/tahr_ldo.spice
.include spice/ldo_core.spice
.include build/seq/ldo_seq_gl.spice

Vin vin 0 {vdd}

* reference, clock and enable through 10 kOhm, 10 ns edges
Vref vref_src 0 0.5
Rref vref_src vref 10k
Vclk clk_src 0 pulse(0 {vdd} 0.5u 10n 10n 490n 1u)
Rclk clk_src clk 10k
Ven en_src 0 pwl(0 0 1u 0 1.01u {vdd})
Ren en_src en 10k

Xdut vin 0 vout vref clk en pgood tahr_ldo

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
