ldo_ref cell alone: VBG at the nominal code after start-up

* supply and enable: every node starts at zero, EN rises 10 ns after 0.2 us
VDD VIN 0 {vdd}
VEN EN 0 PULSE(0 {vdd} 0.2u 10n 10n 20u 40u)

* nominal code 100000
XREF VIN 0 EN VIN 0 0 0 0 0 VBG ldo_ref

* load: the gates of the error amplifier and the active-feedback stage
CLOAD VBG 0 237f

.control
set num_threads=1
save v(vbg)
tran 2n 7u uic

* settled value, the last microsecond
meas tran vbg_v avg v(vbg) from=6u to=7u
if vbg_v < 0.4
  echo "error: VBG did not start"
  quit 1
end
echo "vbg_v = $&vbg_v"
.endc
.end
