model bench: operating points of the transistor core
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/ldo_core.spice"

Vin vin 0 {vdd}
Vref vref_src 0 0.5
Rref vref_src vref 10k
Xdut vin 0 vout vref vin vin vin fb fb sns sns ldo_core
Cload vout 0 100p
Iload vout 0 dc 0.1m

.control
save v(vout) v(xdut.n1) v(xdut.vg)

* light load
op
let level = v(vout)
echo "vout_light = $&level"
let level = v(xdut.n1)
echo "vn1_light = $&level"
let level = v(xdut.vg)
echo "vg_light = $&level"

* heavy load
alter iload dc = 10m
op
let level = v(vout)
echo "vout_heavy = $&level"
let level = v(xdut.vg)
echo "vg_heavy = $&level"
.endc
.end
