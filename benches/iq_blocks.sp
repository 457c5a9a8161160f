tahr_ldo quiescent current by block
.include build/records/ldo_core_split.spice

* supplies: one for each cell, one for ldo_core's own VIN and the enables
Vin vin 0 {vdd}
Vin_bias vin_bias 0 {vdd}
Vin_erramp vin_erramp 0 {vdd}
Vin_afb vin_afb 0 {vdd}
Vin_sre vin_sre 0 {vdd}
Vin_pass vin_pass 0 {vdd}

* VOUT pins: into the feedback and slew cells, out of the pass cell
Vout_afb vout vout_afb 0
Vout_sre vout vout_sre 0
Vout_pass vout_pass vout 0

* reference and enables through 10 kOhm, 10 ns edges, in the sequencer's order
Vref vref_src 0 0.5
Rref vref_src vref 10k
Vbias_en bias_en_src 0 pwl(0 0 1u 0 1.01u {vdd})
Rbias_en bias_en_src bias_en 10k
Vamp_en amp_en_src 0 pwl(0 0 4u 0 4.01u {vdd})
Ramp_en amp_en_src amp_en 10k
Vpass_en pass_en_src 0 pwl(0 0 6u 0 6.01u {vdd})
Rpass_en pass_en_src pass_en 10k

Xdut vin 0 vout vref bias_en amp_en pass_en fb fb sns sns
+ vin_bias vin_erramp vin_afb vin_sre vin_pass vout_afb vout_sre vout_pass ldo_core_split

* no load
Cload vout 0 100p

.control
save v(vout) i(vin) i(vin_bias) i(vin_erramp) i(vin_afb) i(vin_sre) i(vin_pass)
save i(vout_afb) i(vout_sre) i(vout_pass)
tran 20n 50u 0 50n

* averages after the wake
meas tran vout_idle avg v(vout) from=40u to=50u
meas tran core avg i(vin) from=40u to=50u
meas tran bias avg i(vin_bias) from=40u to=50u
meas tran erramp avg i(vin_erramp) from=40u to=50u
meas tran afb avg i(vin_afb) from=40u to=50u
meas tran sre avg i(vin_sre) from=40u to=50u
meas tran pass avg i(vin_pass) from=40u to=50u
meas tran afb_out avg i(vout_afb) from=40u to=50u
meas tran sre_out avg i(vout_sre) from=40u to=50u
meas tran pass_out avg i(vout_pass) from=40u to=50u
echo "vout_idle_v = $&vout_idle"

* each block's share; source currents are negative into the circuit
* A cell's share is what it draws from VIN and VOUT, so the pass cell's leaves
* out what Mp delivers to VOUT.
if abs(vout_idle - 1.4) gt 0.028
  echo "iq_blocks: VOUT is not regulated in the window; no figure"
else
  let iq_core = (0 - core)*1e6
  let iq_bias = (0 - bias)*1e6
  let iq_erramp = (0 - erramp)*1e6
  let iq_afb = (afb_out - afb)*1e6
  let iq_sre = (sre_out - sre)*1e6
  let iq_pass = (-pass - pass_out)*1e6
  let iq_afb_vout = afb_out*1e6
  let mp_out = pass_out*1e6
  let iq_sum = iq_core + iq_bias + iq_erramp + iq_afb + iq_sre + iq_pass
  echo "iq_bias_ua = $&iq_bias"
  echo "iq_erramp_ua = $&iq_erramp"
  echo "iq_afb_ua = $&iq_afb"
  echo "iq_afb_vout_ua = $&iq_afb_vout"
  echo "iq_sre_ua = $&iq_sre"
  echo "iq_pass_ua = $&iq_pass"
  echo "iq_core_ua = $&iq_core"
  echo "mp_out_ua = $&mp_out"
  echo "iq_sum_ua = $&iq_sum"
end
.endc
.end
