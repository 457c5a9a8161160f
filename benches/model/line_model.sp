model bench: line step on the model
.include "@HEADER@"
.include "@PARAMETERS@"

Vin vin 0 pwl(0 1.65 10u 1.65 11u 1.95 30u 1.95 31u 1.65 50u 1.65)
Vref vref_src 0 0.5

* 1 and 10 mA into 100 pF
Rref_light vref_src vref_light 10k
Nlight vin 0 vout_light vref_light vin vin vin fb_light n1_light x_light vg_light tahr_ldo_fit
Cload_light vout_light 0 100p
Iload_light vout_light 0 1m
Rref_heavy vref_src vref_heavy 10k
Nheavy vin 0 vout_heavy vref_heavy vin vin vin fb_heavy n1_heavy x_heavy vg_heavy tahr_ldo_fit
Cload_heavy vout_heavy 0 100p
Iload_heavy vout_heavy 0 10m

.control
save v(vout_light) v(vout_heavy)
tran 5n 50u 0 10n
* settled level before each edge, extremes after it, per copy
foreach copy light heavy
  meas tran before_up avg v(vout_{$copy}) from=8u to=10u
  meas tran before_down avg v(vout_{$copy}) from=28u to=30u
  meas tran up_high max v(vout_{$copy}) from=10u to=30u
  meas tran up_low min v(vout_{$copy}) from=10u to=30u
  meas tran down_high max v(vout_{$copy}) from=30u to=50u
  meas tran down_low min v(vout_{$copy}) from=30u to=50u
  let line = (up_high - before_up)*1e3
  if abs(up_low - before_up) gt abs(up_high - before_up)
    let line = (up_low - before_up)*1e3
  end
  echo "line_up_{$copy}_mv = $&line"
  let line = (down_high - before_down)*1e3
  if abs(down_low - before_down) gt abs(down_high - before_down)
    let line = (down_low - before_down)*1e3
  end
  echo "line_down_{$copy}_mv = $&line"
end
.endc
.end
