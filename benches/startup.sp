ldo_bias start-up time

.include spice/ldo_bias.spice

* supply
VDD VIN 0 {vdd}

* enable: 10 ns edges through 10 kOhm into a kit buffer
VENS ENS 0 PULSE(0 {vdd} 0.5u 10n 10n 20u 40u)
RENS ENS ENA 10k
XBUF ENA 0 0 VIN VIN EN sky130_fd_sc_hd__buf_2

* bias under test
XBIAS VIN 0 EN IB_EA IB_CS IB_AFB IB_SRE ldo_bias

* consumers' PMOS diodes, each with a current probe
VPEA VIN SEA 0
XLEA IB_EA IB_EA SEA VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VPCS VIN SCS 0
XLCS IB_CS IB_CS SCS VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VPAF VIN SAF 0
XLAF IB_AFB IB_AFB SAF VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
VPSR VIN SSR 0
XLSR IB_SRE IB_SRE SSR VIN sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(vin) v(en) i(vpea) i(vpcs) i(vpaf) i(vpsr)
tran 5n 8u

* final currents
meas tran ifin avg i(vpea) from=7u to=8u
meas tran icsf avg i(vpcs) from=7u to=8u
meas tran iaff avg i(vpaf) from=7u to=8u
meas tran isrf avg i(vpsr) from=7u to=8u
let ipeak = vecmax(i(vpea))

* refuse a bias that never started or did not stay up
if ipeak < 0.5e-6
  echo "error: the reference current never exceeds 0.5 uA"
  quit 1
end
if ifin < 0.5e-6
  echo "error: the final reference current is below 0.5 uA"
  quit 1
end

* enable edge at VIN/2
let vhalf = v(vin)[0] / 2
let ten = -1
meas tran ten when v(en)=$&vhalf rise=1
if ten < 0
  echo "error: the enable never rose"
  quit 1
end

* last exit from the 10% band, from below and from above
let tlow = -1
let thigh = -1
let ilow = 0.9 * ifin
let ihigh = 1.1 * ifin
meas tran tlow when i(vpea)=$&ilow cross=last
if vecmax(i(vpea)) > ihigh
  meas tran thigh when i(vpea)=$&ihigh cross=last
end
if tlow < 0
  echo "error: the reference current never reached its band"
  quit 1
end
let tin = tlow
if thigh > tin
  let tin = thigh
end

let t_start_us = (tin - ten) * 1e6
let ib_ea_ua = ifin * 1e6
let ib_cs_ua = icsf * 1e6
let ib_afb_ua = iaff * 1e6
let ib_sre_ua = isrf * 1e6
echo "t_start_us = $&t_start_us"
echo "ib_ea_ua = $&ib_ea_ua"
echo "ib_cs_ua = $&ib_cs_ua"
echo "ib_afb_ua = $&ib_afb_ua"
echo "ib_sre_ua = $&ib_sre_ua"
.endc
.end
