model record: line step on the model
.include "@PARAMETERS@"

Vin vin 0 pwl(0 1.65 10u 1.65 11u 1.95 30u 1.95 31u 1.65 50u 1.65)
Vref vref_src 0 0.5
Rref vref_src vref 10k
Nldo vin 0 vout vref vin vin vin fb n1 x vg tahr_ldo_fit
Cload vout 0 @CLOAD@
Iload vout 0 dc @LOAD@

.control
pre_osdi @OSDI@
save v(vout) v(vin)
set wr_singlescale
tran 5n 50u 0 5n
meas tran before_up avg v(vout) from=8u to=10u
meas tran high max v(vout) from=10u to=30u
meas tran before_down avg v(vout) from=28u to=30u
meas tran low min v(vout) from=30u to=50u
let rise_mv = (high - before_up)*1e3
let dip_mv = (before_down - low)*1e3
let line_mv = (before_down - before_up)*1e3
echo "line_rise_mv = $&rise_mv"
echo "line_dip_mv = $&dip_mv"
echo "line_shift_mv = $&line_mv"
wrdata @NAME@.data v(vout) v(vin)
echo "record_done = 1"
.endc
.end
