ldo_ref supply current

VDD VIN 0 {vdd}
VEN EN 0 PULSE(0 {vdd} 0.2u 10n 10n 20u 40u)
XREF VIN 0 EN VIN 0 0 0 0 0 VBG ldo_ref
CLOAD VBG 0 237f

.control
save v(vbg) i(vdd)
tran 2n 8u uic

* started, then averaged over the last microsecond
meas tran vfin avg v(vbg) from=7u to=8u
if vfin < 0.4
  echo "error: VBG did not start"
  quit 1
end
meas tran ivdd avg i(vdd) from=7u to=8u
let iq_ua = -ivdd * 1e6
echo "iq_ua = $&iq_ua"
.endc
.end
