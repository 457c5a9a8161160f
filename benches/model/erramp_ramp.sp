model bench: error amplifier's gain while VIN slews, N1 and VG riding on VIN
.include "@HEADER@"
.include "@NETLIST@"

* 1.65 -> 1.95 -> 1.65 V, each edge in 1 us
Vin vin 0 pwl(0 1.65 5u 1.65 6u 1.95 15u 1.95 16u 1.65 25u 1.65)
Vref vref_src 0 0.5
Rref vref_src vref 10k

* INP at VREF
Xbias_rest vin 0 vin ib_ea_rest ib_cs_rest ib_afb_rest ib_sre_rest ldo_bias
Xamp_rest vin 0 vin ib_ea_rest ib_cs_rest vref vref n1_rest vg_rest ldo_erramp
Vn1_rest vin n1_rest dc @VSG_N1@
Vvg_rest vin vg_rest dc @VSG_VG@

* INP 10 mV above VREF
Xbias_moved vin 0 vin ib_ea_moved ib_cs_moved ib_afb_moved ib_sre_moved ldo_bias
Vinp inp vref dc 10m
Xamp_moved vin 0 vin ib_ea_moved ib_cs_moved inp vref n1_moved vg_moved ldo_erramp
Vn1_moved vin n1_moved dc @VSG_N1@
Vvg_moved vin vg_moved dc @VSG_VG@

.control
save i(vn1_rest) i(vn1_moved)
tran 5n 25u 0 5n

* gm1 against time
let gm = (i(vn1_rest) - i(vn1_moved))/10m
set wr_singlescale
set wr_vecnames
wrdata erramp_ramp.data gm
echo "erramp_ramp_done = 1"
.endc
.end
