ldo_sre cell alone: current into VG at rest and after drops of VOUT

Vin vin 0 {vdd}

* enable through 10 kOhm, 10 ns edge
Ven en_src 0 pwl(0 0 0.1u 0 0.11u {vdd})
Ren en_src en 10k

* bias sink: W/L 2/4 mirror, as the bias cell's outputs
Iref vin nref 1u
XMR nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS ib nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VOUT: 1.4 V, then 1.3 V, then 0.9 V, 1 us ramps
Vout_src vout_src 0 pwl(0 1.4 20u 1.4 21u 1.3 30u 1.3 31u 0.9)
Rout vout_src vout 10

* VG load
Rvg vin vg_load 20k
Cvg vg_load 0 2p
Vsense vg_load vg 0

Xdut vin 0 en ib vout vg ldo_sre

.control
set num_threads=1
save v(vout) v(vg) i(vsense)
tran 5n 40u 0 10n

* rest, then the peak after each drop
meas tran rest avg i(vsense) from=15u to=20u
meas tran peak max i(vsense) from=20u to=30u
meas tran peak_500mv max i(vsense) from=30u to=40u
let rest_na = rest*1e9
let pulldown_na = peak*1e9
let pulldown_500mv_ua = peak_500mv*1e6
echo "rest_na = $&rest_na"
echo "pulldown_na = $&pulldown_na"
echo "pulldown_500mv_ua = $&pulldown_500mv_ua"
.endc
.end
