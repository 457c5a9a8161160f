tahr_ldo output accuracy before trim
.include spice/ldo_core.spice

Vin vin 0 {vdd}
Vref vref_src 0 0.5
Rref vref_src vref 10k
Xdut vin 0 vout vref vin vin vin fb fb sns sns ldo_core
Cload vout 0 100p
Iload vout 0 1m

.control
save v(vout)
op
let error = (v(vout) - 1.4)/1.4*100
echo "vout_err_pct = $&error"
.endc
.end
