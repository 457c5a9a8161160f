ldo_ref temperature coefficient

VDD VIN 0 {vdd}
VEN EN 0 PULSE(0 {vdd} 0.2u 10n 10n 20u 40u)
XREF VIN 0 EN VIN 0 0 0 0 0 VBG ldo_ref
CLOAD VBG 0 237f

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
.endc
.end
