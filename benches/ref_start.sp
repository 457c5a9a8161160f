ldo_ref start-up from zero

* supply and enable: every node starts at zero, EN rises 10 ns after 0.2 us
VDD VIN 0 {vdd}
VEN EN 0 PULSE(0 {vdd} 0.2u 10n 10n 20u 40u)

* nominal code 100000
XREF VIN 0 EN VIN 0 0 0 0 0 VBG ldo_ref

* load: the gates of ldo_erramp's XPB (16 um^2) and ldo_afb's XPR (9.8 um^2) at
* 8.4 fF/um^2, 217 fF, plus 20 fF of switch and wire
CLOAD VBG 0 237f

.control
save v(vbg) v(en) v(vin)
tran 2n 8u uic

* final value
meas tran vfin avg v(vbg) from=7u to=8u
if vfin < 0.4
  echo "error: VBG did not start"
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

* last exit from the 0.5 % band, from below and from above
let tlow = -1
let thigh = -1
let vlow = 0.995 * vfin
let vhigh = 1.005 * vfin
meas tran tlow when v(vbg)=$&vlow cross=last
if vecmax(v(vbg)) > vhigh
  meas tran thigh when v(vbg)=$&vhigh cross=last
end
if tlow < 0
  echo "error: VBG never reached its band"
  quit 1
end
let tin = tlow
if thigh > tin
  let tin = thigh
end

let t_start_us = (tin - ten) * 1e6
let vbg_final_v = vfin
let vbg_peak_v = vecmax(v(vbg))
echo "t_start_us = $&t_start_us"
echo "vbg_final_v = $&vbg_final_v"
echo "vbg_peak_v = $&vbg_peak_v"
.endc
.end
