model bench: load step on the model
.include "@HEADER@"
.include "@PARAMETERS@"

Vin vin 0 {vdd}
Vref vref_src 0 0.5
Rref vref_src vref 10k
Nldo vin 0 vout vref vin vin vin fb n1 x vg tahr_ldo_fit
Cload vout 0 100p
Iload vout 0 pwl(0 0.1m 5u 0.1m 6u 10m 15u 10m)

.control
save v(vout) v(vg) v(n1) v(x)
tran 5n 15u 0 10n
meas tran before avg v(vout) from=3u to=5u
meas tran low min v(vout) from=5u to=15u
let undershoot = (before - low)*1e3
echo "undershoot_mv = $&undershoot"
.endc
.end
