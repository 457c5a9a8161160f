model bench: feedback amplifier and gm4, N1 and VOUT held at the core's levels
.include "@HEADER@"
.include "@NETLIST@"

Vin vin 0 dc {vdd} ac 0
Xbias vin 0 vin vin vin ib_afb vin ldo_bias
Vref vref_src 0 0.5
Rref vref_src vref 10k
Vsnsi snsi 0 dc 0.5 ac 0
Xafb vin 0 vin ib_afb snsi vref n1 vout ldo_afb
Vn1 n1 0 dc @VN1@ ac 0
Vout vout 0 dc @VOUT@
Cw_n1 n1 0 @CW_N1@

.control
save v(xafb.x) i(vn1) i(vout) i(vsnsi)
set wr_singlescale
set wr_vecnames

* Av, its pole, Cm and the input's capacitance
alter vsnsi acmag = 1
ac dec 20 1k 1g
wrdata afb_input_ac.data v(xafb.x) i(vn1) i(vsnsi)

* Rv, gm4 and N1's own capacitance
alter vsnsi acmag = 0
alter vn1 acmag = 1
ac dec 1 1k 1meg
wrdata afb_n1_ac.data v(xafb.x) i(vn1) i(vout)

* supply into X, N1 and VOUT, N1 and VOUT held
alter vn1 acmag = 0
alter vin acmag = 1
ac dec 1 1k 1meg
wrdata afb_vin_ac.data v(xafb.x) i(vn1) i(vout)
alter vin acmag = 0

* X's range
dc vsnsi 0.4 0.6 10m
wrdata afb_input.data v(xafb.x)

* gm4 off to 0.3 V below its rest
dc vn1 @N1_FROM@ @VIN@ 0.1
wrdata afb_n1.data i(vout)
echo "afb_done = 1"
.endc
.end
