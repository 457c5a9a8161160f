tahr_ldo quiescent current
* The whole macro with its gate-level sequencer at {vdd}, woken by EN, no
* load (100 pF), clock running: the VIN current averaged over 28-32 us, after
* PGOOD (iq_ua). No PGOOD, or VOUT outside 1.4 V +-2%, gives no figure. The
* kit's flip-flops count right only with time steps of 0.2 ns or less.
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

* no load
Cload vout 0 100p
Cpgood pgood 0 5f

.control
save v(vout) v(pgood) v(vin) i(vin)
tran 0.2n 32u 0 0.2n
let pg_high = v(pgood) gt 0.5*v(vin)
let t_pgood = vecmin(time + 1*(1 - pg_high))
meas tran supply avg i(vin) from=28u to=32u
meas tran vout_idle avg v(vout) from=28u to=32u
echo "vout_idle_v = $&vout_idle"
if t_pgood gt 28u
  echo "iq: PGOOD did not rise before the window; no figure"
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
