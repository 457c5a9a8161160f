model record: supply rejection of the model
.include "@PARAMETERS@"

Vin vin 0 dc @VDD@ ac 1
Vref vref_src 0 0.5
Rref vref_src vref 10k
Nldo vin 0 vout vref vin vin vin fb n1 x vg tahr_ldo_fit
Cload vout 0 @CLOAD@
Iload vout 0 dc @LOAD@

.control
pre_osdi @OSDI@
save v(vout)
set wr_singlescale
ac dec 20 10 100meg
let psr = db(v(vout))
wrdata @NAME@.data psr
meas ac psr_1khz_db find psr at=1k
meas ac psr_100khz_db find psr at=100k
meas ac psr_1mhz_db find psr at=1meg
meas ac psr_worst_db max psr
echo "record_done = 1"
.endc
.end
