model bench: supply rejection and loop gain of the model
.include "@HEADER@"
.include "@PARAMETERS@"

Vin vin 0 dc {vdd} ac 0
Vref vref_src 0 0.5

* closed, 0.1 and 10 mA into 100 pF
Rref_light vref_src vref_light 10k
Nlight vin 0 vout_light vref_light vin vin vin fb_light n1_light x_light vg_light tahr_ldo_fit
Cload_light vout_light 0 100p
Iload_light vout_light 0 0.1m
Rref_heavy vref_src vref_heavy 10k
Nheavy vin 0 vout_heavy vref_heavy vin vin vin fb_heavy n1_heavy x_heavy vg_heavy tahr_ldo_fit
Cload_heavy vout_heavy 0 100p
Iload_heavy vout_heavy 0 10m

* both loops broken at the divider tap: FB is held at its operating point by a
* large capacitor at DC and driven above it, and a copy of the divider on a
* buffered VOUT gives the tap's return
Rref_open_light vref_src vref_open_light 10k
Nopen_light vin 0 vout_open_light vref_open_light vin vin vin drive_light n1_open_light x_open_light vg_open_light tahr_ldo_fit
Cload_open_light vout_open_light 0 100p
Iload_open_light vout_open_light 0 0.1m
Vinj_light inject_light 0 dc 0 ac 0
Chold_light inject_light drive_light 1
Ecopy_light copy_light 0 vout_open_light 0 1
Rtop_light copy_light tap_light @RTOP@
Ctop_light copy_light tap_light @CFF@
Rbottom_light tap_light 0 @RBOTTOM@
Cbottom_light tap_light 0 @CFB@
Rref_open_heavy vref_src vref_open_heavy 10k
Nopen_heavy vin 0 vout_open_heavy vref_open_heavy vin vin vin drive_heavy n1_open_heavy x_open_heavy vg_open_heavy tahr_ldo_fit
Cload_open_heavy vout_open_heavy 0 100p
Iload_open_heavy vout_open_heavy 0 10m
Vinj_heavy inject_heavy 0 dc 0 ac 0
Chold_heavy inject_heavy drive_heavy 1
Ecopy_heavy copy_heavy 0 vout_open_heavy 0 1
Rtop_heavy copy_heavy tap_heavy @RTOP@
Ctop_heavy copy_heavy tap_heavy @CFF@
Rbottom_heavy tap_heavy 0 @RBOTTOM@
Cbottom_heavy tap_heavy 0 @CFB@

.control
save v(vout_light) v(vout_heavy) v(tap_light) v(drive_light) v(tap_heavy) v(drive_heavy)

* VOUT against VIN at 100 kHz
alter vin acmag = 1
ac lin 1 100k 100k
let psr = db(v(vout_light))
echo "psr_light_db = $&psr"
let psr = db(v(vout_heavy))
echo "psr_heavy_db = $&psr"

* return ratio at the tap at 100 kHz
alter vin acmag = 0
alter vinj_light acmag = 1
alter vinj_heavy acmag = 1
ac lin 1 100k 100k
let loop = db(-v(tap_light)/v(drive_light))
echo "loop_light_db = $&loop"
let loop = db(-v(tap_heavy)/v(drive_heavy))
echo "loop_heavy_db = $&loop"
.endc
.end
