ldo_afb cell alone: gain Av from SNSI to X at 10 kHz

Vin vin 0 {vdd}

* enable through 10 kOhm
Ven en_src 0 {vdd}
Ren en_src en 10k

* bias sink: W/L 2/4 mirror, as the bias cell's outputs
Iref vin nref 1u
XMR nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS ib nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference and sense inputs
Vref vref_src 0 0.5
Rref vref_src vref 10k
Vsns snsi_src 0 dc 0.5 ac 1
Rsns snsi_src snsi 10k

* N1 held for DC only
Vn1 vin n1_src 0.95
Rn1 n1_src n1 1G
Cn1 n1 0 0.1p

* VOUT held
Vout vout 0 1.4

Xdut vin 0 en ib snsi vref n1 vout ldo_afb

.control
set num_threads=1
save v(snsi) v(xdut.x) v(n1)
op
let x_level_v = v(xdut.x)
echo "x_level_v = $&x_level_v"

* gain at 10 kHz
ac dec 20 1k 100k
meas ac x_mag find vm(xdut.x) at=10k
meas ac snsi_mag find vm(snsi) at=10k
let av = x_mag/snsi_mag
echo "av = $&av"
.endc
.end
