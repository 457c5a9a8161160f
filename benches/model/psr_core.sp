model bench: supply rejection and loop gain of the transistor core
.include "@HEADER@"
.include "@NETLIST@"
.include "@ROOT@/spice/ldo_core.spice"

Vin vin 0 dc {vdd} ac 0
Vref vref_src 0 0.5

* closed, 0.1 and 10 mA into 100 pF
Rref_light vref_src vref_light 10k
Xlight vin 0 vout_light vref_light vin vin vin fb_light fb_light sns_light sns_light ldo_core
Cload_light vout_light 0 100p
Iload_light vout_light 0 0.1m
Rref_heavy vref_src vref_heavy 10k
Xheavy vin 0 vout_heavy vref_heavy vin vin vin fb_heavy fb_heavy sns_heavy sns_heavy ldo_core
Cload_heavy vout_heavy 0 100p
Iload_heavy vout_heavy 0 10m

* both loops broken at the divider tap, injected towards both amplifiers
Rref_open_light vref_src vref_open_light 10k
Xopen_light vin 0 vout_open_light vref_open_light vin vin vin tap_light drive_light tap_light drive_light ldo_core
Vinj_light drive_light tap_light dc 0 ac 0
Cload_open_light vout_open_light 0 100p
Iload_open_light vout_open_light 0 0.1m
Rref_open_heavy vref_src vref_open_heavy 10k
Xopen_heavy vin 0 vout_open_heavy vref_open_heavy vin vin vin tap_heavy drive_heavy tap_heavy drive_heavy ldo_core
Vinj_heavy drive_heavy tap_heavy dc 0 ac 0
Cload_open_heavy vout_open_heavy 0 100p
Iload_open_heavy vout_open_heavy 0 10m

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
