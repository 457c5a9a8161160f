ldo_ref line sensitivity

* supply: start-up at the corner's supply, then 1.65 V and a 20 us ramp to 1.95 V,
* slow against the loop
VDD VIN 0 PWL(0 {vdd} 8u {vdd} 10u 1.65 16u 1.65 36u 1.95 44u 1.95)
VEN ENP 0 PULSE(0 1 0.2u 10n 10n 80u 160u)
BEN EN 0 V = v(enp) * v(vin)
XREF VIN 0 EN VIN 0 0 0 0 0 VBG ldo_ref
CLOAD VBG 0 237f

.control
save v(vbg)
tran 5n 44u uic

* VBG at both supply ends
meas tran vlo avg v(vbg) from=15u to=16u
meas tran vhi avg v(vbg) from=43u to=44u
if vlo < 0.4
  echo "error: VBG did not start"
  quit 1
end
let line_pct_per_v = abs(vhi - vlo) / vlo / 0.3 * 100
echo "line_pct_per_v = $&line_pct_per_v"
echo "vbg_low_v = $&vlo"
echo "vbg_high_v = $&vhi"
.endc
.end
