model record: load step on the model
.include "@PARAMETERS@"

Vin vin 0 dc @VDD@
Vref vref_src 0 0.5
Rref vref_src vref 10k
Nldo vin 0 vout vref vin vin vin fb n1 x vg tahr_ldo_fit
Cload vout 0 @CLOAD@
Iload vout 0 pwl(0 0.1m 20u 0.1m @RISE_END@ @LOAD@ 80u @LOAD@ @FALL_END@ 0.1m 140u 0.1m)

.control
pre_osdi @OSDI@
save v(vout)
set wr_singlescale
tran 5n 140u 0 5n
meas tran before_up avg v(vout) from=15u to=20u
meas tran low min v(vout) from=20u to=80u
meas tran before_down avg v(vout) from=75u to=80u
meas tran high max v(vout) from=80u to=140u
let undershoot_mv = (before_up - low)*1e3
let overshoot_mv = (high - before_down)*1e3
echo "undershoot_mv = $&undershoot_mv"
echo "overshoot_mv = $&overshoot_mv"
wrdata @NAME@.data v(vout)
echo "record_done = 1"
.endc
.end
