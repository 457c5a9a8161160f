ldo_erramp cell alone: DC gain from INP to N1 and systematic offset

Vin vin 0 {vdd}

* enable through 10 kOhm
Ven en_src 0 {vdd}
Ren en_src en 10k

* bias sinks: W/L 2/4 mirror, as the bias cell's outputs
Iref vin nref 1u
XMR nref nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XME ib_ea nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC ib_cs nref 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* inverting input
Vinn inn_src 0 0.5
Rinn inn_src inn 10k

* non-inverting input: 0.5 V plus the servo, AC drive in series
* The servo integrates VG's error on 1 F with 1 uS, so that it crosses over
* below 0.1 Hz and leaves the 10 Hz reading open-loop. INP is clamped to
* 0.45-0.55 V because the unclamped servo found a second solution at ss_cold
* with INP at hundreds of volts.
Vset vgset 0 {{vdd} - 0.8}
Gservo 0 corr vgset vg 1u
Cservo corr 0 1
Rservo corr 0 1e12
Binp inp_src 0 v = 0.5 + 0.05*tanh(v(corr)/0.05)
Vac inp inp_src dc 0 ac 1

* loads
Cvg vg 0 2p
Cn1 n1 0 0.15p

Xdut vin 0 en ib_ea ib_cs inp inn n1 vg ldo_erramp

.control
set num_threads=1

* operating point
op
let offset_mv = (v(inp) - v(inn))*1e3
let n1_v = v(n1)
let vg_v = v(vg)
echo "offset_mv = $&offset_mv"
echo "n1_v = $&n1_v"
echo "vg_v = $&vg_v"

* gain at 10 Hz
ac lin 1 10 10
let gain_db = vdb(n1)
echo "gain_db = $&gain_db"
.endc
.end
