tahr_ldo loop gain by double injection
.include spice/ldo_core.spice

* extra capacitance on N1 for the wire-load record (cn1_extra, none unless given),
* placed at the bench between ldo_core's N1 and ground
.param cn1_extra=0

Vin vin 0 {vdd}
Vref vref_src 0 0.5

* main loop: inject at FB (driving side) / FBI (amplifier input)
Rref_main vref_src vref_main 10k
Xmain vin 0 vout_main vref_main vin vin vin fb_main fbi_main sns_main sns_main ldo_core
Vinj_main fbi_main fb_main dc 0 ac 1
Iinj_main 0 fbi_main dc 0 ac 0
Cload_main vout_main 0 {cload}
Iload_main vout_main 0 {iload}
Cn1_main xmain.n1 0 {cn1_extra}

* active-feedback loop: inject at SNS (driving side) / SNSI (Av input)
Rref_afb vref_src vref_afb 10k
Xinner vin 0 vout_afb vref_afb vin vin vin fb_afb fbi_afb sns_afb snsi_afb ldo_core
Lhold fb_afb fbi_afb 1e9
Chold fbi_afb 0 1
Vinj_afb snsi_afb sns_afb dc 0 ac 1
Iinj_afb 0 snsi_afb dc 0 ac 0
Cload_afb vout_afb 0 {cload}
Iload_afb vout_afb 0 {iload}
Cn1_afb xinner.n1 0 {cn1_extra}

.control
save v(vout_main) v(vout_afb) v(fbi_main) v(fb_main) v(snsi_afb) v(sns_afb) v(xinner.xafb.x) i(vinj_main) i(vinj_afb)

* operating point
op
print v(vout_main) v(vout_afb) > op.txt
let x_level = v(xinner.xafb.x)
echo "x_v = $&x_level"

* voltage injection, then current injection
ac dec 20 1 10g
let av_1khz = real(v(xinner.xafb.x)[60]/v(snsi_afb)[60])
let f_check = real(frequency[60])
if abs(f_check - 1k) gt 1
  echo "loop: the 1 kHz point is at $&f_check Hz; no gain figure"
else
  echo "av_1khz = $&av_1khz"
end
alter @vinj_main[acmag] = 0
alter @vinj_afb[acmag] = 0
alter @iinj_main[acmag] = 1
alter @iinj_afb[acmag] = 1
ac dec 20 1 10g

* raw vectors for the margin script
wrdata loop_main.txt ac1.v(fbi_main) ac1.v(fb_main) i(vinj_main)
wrdata loop_afb.txt ac1.v(snsi_afb) ac1.v(sns_afb) i(vinj_afb)
.endc
.end
