tahr_ldo load regulation
.include spice/ldo_core.spice

Vin vin 0 {vdd}
Vref vref_src 0 0.5
Rref vref_src vref 10k
Xdut vin 0 vout vref vin vin vin fb fb sns sns ldo_core
Cload vout 0 100p
Iload vout 0 0

.control
save v(vout)
dc Iload 0 10m 0.5m
let v_unloaded = v(vout)[0]
let v_loaded = v(vout)[20]
echo "vout_0ma_v = $&v_unloaded"
echo "vout_10ma_v = $&v_loaded"
if abs(v_unloaded - 1.4) gt 0.07
  echo "loadreg: VOUT is $&v_unloaded V unloaded, not regulating; no figure"
else
  let dvout = (v_loaded - v_unloaded)/v_unloaded*100
  echo "dvout_pct = $&dvout"
end
.endc
.end
