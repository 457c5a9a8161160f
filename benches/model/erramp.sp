model bench: error amplifier, N1 and VG held at the core's levels
.include "@HEADER@"
.include "@NETLIST@"

Vin vin 0 dc {vdd} ac 0
Xbias vin 0 vin ib_ea ib_cs vin vin ldo_bias
Vref vref_src 0 0.5
Rref vref_src vref 10k
Vinp inp 0 dc 0.5 ac 0
Xamp vin 0 vin ib_ea ib_cs inp vref n1 vg ldo_erramp
Vn1 n1 0 dc @VN1@ ac 0
Vvg vg 0 dc @VG@ ac 0
Cw_n1 n1 0 @CW_N1@
Cw_vg vg 0 @CW_VG@

.control
save i(vn1) i(vvg) i(vinp)
set wr_singlescale
set wr_vecnames

* gm1 and the input's capacitance
alter vinp acmag = 1
ac dec 1 1k 1meg
wrdata erramp_input_ac.data i(vn1) i(vinp)

* R1, C1 and gm2
alter vinp acmag = 0
alter vn1 acmag = 1
ac dec 1 1k 1meg
wrdata erramp_n1_ac.data i(vn1) i(vvg)

* R2
alter vn1 acmag = 0
alter vvg acmag = 1
ac dec 1 1k 1meg
wrdata erramp_vg_ac.data i(vvg)

* supply into N1 and VG, both held
alter vvg acmag = 0
alter vin acmag = 1
ac dec 1 1k 1meg
wrdata erramp_vin_ac.data i(vn1) i(vvg)
alter vin acmag = 0

* first stage's limits
dc vinp 0.4 0.6 10m
wrdata erramp_input.data i(vn1)

* second stage's limits
dc vn1 @N1_FROM@ @N1_TO@ 0.1
wrdata erramp_n1.data i(vvg)
echo "erramp_done = 1"
.endc
.end
