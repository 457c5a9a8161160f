ldo_ref temperature coefficient

VDD VIN 0 {vdd}
VEN EN 0 PULSE(0 {vdd} 0.2u 10n 10n 20u 40u)
XREF VIN 0 EN T5 T4 T3 T2 T1 T0 VBG ldo_ref
CLOAD VBG 0 237f

* trim code at VIN logic
.param code=32
VT5 T5 0 {vdd*floor(code/32)}
VT4 T4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
VT3 T3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
VT2 T2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
VT1 T1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VT0 T0 0 {vdd*(code - 2*floor(code/2))}

.param plot=0
.csparam plots={plot}

.control
save v(vbg)

* keep the sweep in the constant plot, which the transients leave alone
setplot const
let npoint = 30
let temps = vector(npoint) * 5 - 40
let vals = vector(npoint)
let k = 0

* start from zero at every temperature, so that each point is the started state
while const.k < const.npoint
  let tnow = const.temps[const.k]
  option temp = $&tnow
  tran 2n 6u uic
  meas tran vfin avg v(vbg) from=5u to=6u
  if vfin < 0.4
    echo "error: VBG did not start at $&tnow C"
    quit 1
  end
  let const.vals[const.k] = vfin
  let const.k = const.k + 1
end

* box over -40 to 105 C
setplot const
let vmax = vecmax(vals)
let vmin = vecmin(vals)
let vmean = mean(vals)
let tempco_ppm_per_c = (vmax - vmin) / (vmean * 145) * 1e6
let vbg_cold_v = vals[0]
let vbg_hot_v = vals[npoint - 1]
echo "tempco_ppm_per_c = $&tempco_ppm_per_c"
echo "vbg_mean_v = $&vmean"
echo "vbg_cold_v = $&vbg_cold_v"
echo "vbg_hot_v = $&vbg_hot_v"

* write the curve for the datasheet
if plots gt 0
  setplot new
  let temperature = const.temps
  let vbg = const.vals
  setscale temperature
  wrdata vbg_temp.data vbg
end
.endc
.end
