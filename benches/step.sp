tahr_ldo load step
.include spice/ldo_core.spice

.param plot=0
.csparam plots={plot}

Vin vin 0 {vdd}
Vref vref_src 0 0.5

* 100 pF
Rref_large vref_src vref_large 10k
Xlarge vin 0 vout_large vref_large vin vin vin fb_large fb_large sns_large sns_large ldo_core
Cload_large vout_large 0 100p
Iload_large vout_large 0 pwl(0 0.1m 10u 0.1m 11u 10m 40u 10m 41u 0.1m 70u 0.1m)

* 10 pF
Rref_small vref_src vref_small 10k
Xsmall vin 0 vout_small vref_small vin vin vin fb_small fb_small sns_small sns_small ldo_core
Cload_small vout_small 0 10p
Iload_small vout_small 0 pwl(0 0.1m 10u 0.1m 11u 10m 40u 10m 41u 0.1m 70u 0.1m)

.control
save v(vout_large) v(xlarge.vg) v(xlarge.n1) v(xlarge.xafb.x)
save v(vout_small) v(xsmall.vg) v(xsmall.n1) v(xsmall.xafb.x)
tran 5n 70u 0 10n
let index = vector(length(time))
let figure_ok = 1

* settled levels before each edge, and the extremes after them
meas tran before_up avg v(vout_large) from=8u to=10u
meas tran low min v(vout_large) from=10u to=40u
meas tran before_down avg v(vout_large) from=38u to=40u
meas tran high max v(vout_large) from=40u to=70u
let undershoot = (before_up - low)*1e3
let overshoot = (high - before_down)*1e3
meas tran small_before avg v(vout_small) from=8u to=10u
meas tran small_low min v(vout_small) from=10u to=40u
let small_undershoot = (small_before - small_low)*1e3
echo "undershoot_10p_mv = $&small_undershoot"

* settling: peak-to-peak over the last 5 us of each hold, both copies
let worst_swing = 0
foreach copy vout_large vout_small
  meas tran top_high max v($copy) from=35u to=40u
  meas tran bottom_high min v($copy) from=35u to=40u
  meas tran top_low max v($copy) from=65u to=70u
  meas tran bottom_low min v($copy) from=65u to=70u
  let swing_high = (top_high - bottom_high)*1e3
  let swing_low = (top_low - bottom_low)*1e3
  if swing_high gt worst_swing
    let worst_swing = swing_high
  end
  if swing_low gt worst_swing
    let worst_swing = swing_low
  end
end
echo "settle_swing_mv = $&worst_swing"
if worst_swing gt 10
  echo "step: VOUT has not settled within +-5 mV at the end of a hold"
  let figure_ok = 0
end

* count VOUT's turns of more than 20 mV from each edge's start to 2 us after its end
* A turn counts once VOUT has come back 20 mV from it, so the walk goes on past the
* window only while a turn inside the window waits for that.
let ring_worst = 0
foreach copy large small
  let wave = v(vout_{$copy})
  let edge_start = 10u
  foreach edge up down
    let window_end = edge_start + 3u
    let first = floor(mean(time lt edge_start)*length(time) + 0.5)
    let last = floor(mean(time lt edge_start + 30u)*length(time) + 0.5) - 1
    let k = first
    let previous = wave[k]
    let candidate = previous
    let candidate_time = time[k]
    let direction = 0
    let count = 0
    while k le last
      if time[k] gt window_end
        if direction eq 0
          break
        end
        if candidate_time gt window_end
          break
        end
      end
      let value = wave[k]
      if direction eq 0
        if abs(value - previous) gt 20m
          let direction = 2*(value gt previous) - 1
          let candidate = value
          let candidate_time = time[k]
        end
      else
        if direction*(value - candidate) gt 0
          let candidate = value
          let candidate_time = time[k]
        else
          if direction*(candidate - value) gt 20m
            let count = count + 1
            let previous = candidate
            let direction = -direction
            let candidate = value
            let candidate_time = time[k]
          end
        end
      end
      let k = k + 1
    end
    echo "ring_count_{$copy}_{$edge} = $&count"
    if count gt ring_worst
      let ring_worst = count
    end
    let edge_start = edge_start + 30u
  end
end
if ring_worst gt 3
  echo "step: VOUT rings after an edge, more than three turns of 20 mV"
  let figure_ok = 0
end

* VG's transition times, 100 pF: 0.4 V from its level at the start of each load edge
let vg = v(xlarge.vg)
let edge_start = 10u
let sense = -1
foreach move fall rise
  let before = floor(mean(time le edge_start)*length(time) + 0.5) - 1
  let vg_start = vg[before]
  let reached = (time ge edge_start)*(time lt edge_start + 30u)*(sense*(vg - vg_start) ge 0.4)
  if vecmax(reached) gt 0
    let k = vecmin(index + length(time)*(1 - reached))
    let target = vg_start + sense*0.4
    let t_cross = time[k-1] + (target - vg[k-1])*(time[k] - time[k-1])/(vg[k] - vg[k-1])
    let vg_time_ns = (t_cross - edge_start)*1e9
    echo "vg_{$move}_ns = $&vg_time_ns"
  else
    echo "step: VG does not $move 0.4 V within the hold; no vg_{$move}_ns"
  end
  let edge_start = edge_start + 30u
  let sense = -sense
end

* waveforms for plots, only when asked
if plots gt 0
  set wr_singlescale
  set wr_vecnames
  wrdata 100pF.data v(vout_large) v(xlarge.vg) v(xlarge.n1) v(xlarge.xafb.x)
  wrdata 10pF.data v(vout_small) v(xsmall.vg) v(xsmall.n1) v(xsmall.xafb.x)
end

* figures
if figure_ok gt 0
  echo "undershoot_mv = $&undershoot"
  echo "overshoot_mv = $&overshoot"
else
  echo "step: no undershoot or overshoot figure"
end
.endc
.end
