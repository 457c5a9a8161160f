tahr_ldo feedback amplifier pole against the inner loop
.include spice/ldo_core.spice

.param iload=10m cload=10p

Vin vin 0 {vdd}
Vref vref_src 0 0.5
Rref vref_src vref 10k

* inner loop broken at SNS (driving side) / SNSI (Av input), main loop held
Xdut vin 0 vout vref vin vin vin fb fbi sns snsi ldo_core
Lhold fb fbi 1e9
Chold fbi 0 1
Vinj snsi sns dc 0 ac 1
Iinj 0 snsi dc 0 ac 0
Cload vout 0 {cload}
Iload vout 0 {iload}

.control
save v(vout) v(sns) v(snsi) v(xdut.xafb.x) i(vinj)

* operating point
op
let vout_op = v(vout)
echo "vout_op_v = $&vout_op"
let regulating = abs(vout_op - 1.4) lt 0.07
set regulating = "$&regulating"

* voltage injection, then current injection, 200 points a decade
* Av's pole is read from .ac, not .pz: at tt, 1.65 V, 10 mA, 10 pF with both
* loops closed .pz put 484 of 603 poles in the right half plane, where the step
* bench settles.
ac dec 200 1k 10g
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 200 1k 10g
let av = mag(ac1.v(xdut.xafb.x)/ac1.v(snsi))
let points = length(av)
let index = vector(points)
let hertz = real(frequency)

* loop gain, as the margin script combines it
let tv = -ac1.v(sns)/ac1.v(snsi)
let iy = i(vinj)
let ratio = (1 - iy)/iy
let inner = mag((tv - ratio)/(1 + (tv + 2)*ratio))

if $regulating lt 1
  echo "afb_pole: VOUT is not regulated at the operating point; no figure"
else
  * Av's -3 dB frequency, in log f between the points either side
  let av_dc = av[0]
  echo "av_1khz = $&av_dc"
  let below = av lt av_dc/sqrt(2)
  let found_pole = vecmax(below)
  if found_pole gt 0
    let k = vecmin(index + points*(1 - below))
    let share = (log10(av[k-1]) - log10(av_dc/sqrt(2)))/(log10(av[k-1]) - log10(av[k]))
    let av_pole = 10^(log10(hertz[k-1]) + share*(log10(hertz[k]) - log10(hertz[k-1])))
    echo "av_pole_hz = $&av_pole"
  else
    echo "afb_pole: Av does not fall 3 dB below 10 GHz; no av_pole_hz"
  end

  * inner loop's first fall through unity
  let above = inner ge 1
  let falls = above[0,points-2]*(1 - above[1,points-1])
  let found_cross = vecmax(falls)
  if found_cross gt 0
    let k = vecmin(vector(points - 1) + points*(1 - falls)) + 1
    let share = log10(inner[k-1])/(log10(inner[k-1]) - log10(inner[k]))
    let fc_inner = 10^(log10(hertz[k-1]) + share*(log10(hertz[k]) - log10(hertz[k-1])))
    echo "fc_inner_hz = $&fc_inner"
    if found_pole gt 0
      let pole_over_fc = av_pole/fc_inner
      echo "av_pole_over_fc = $&pole_over_fc"
    end
  else
    let inner_low = inner[0]
    let inner_high = inner[points-1]
    echo "inner_gain_1khz = $&inner_low"
    if inner_high lt 1
      echo "afb_pole: the inner loop's gain stays below 1 from 1 kHz to 10 GHz; no fc_inner_hz"
    else
      echo "afb_pole: the inner loop's gain is still above 1 at 10 GHz; no fc_inner_hz"
    end
  end
end
.endc
.end
