coarse bank's off plates on a driven tank, from a high and a low start

* SUPPLY
vsup vdd 0 dc {vdd}

* TANK NODES
* Sinusoids at the running oscillator's level, all caps off. The defaults are the tank of
* cover_off at typ, 0 C: common mode, single-ended amplitude and frequency. Other corners
* take their own tank through --at.
.param common=0.41 swing=0.43 freq=2.65e9
vtp tp 0 dc {common} sin({common} {swing} {freq} 0 0 0)
vtn tn 0 dc {common} sin({common} {swing} {freq} 0 0 180)

* CODE PINS
* every bit off, through the output resistance of the code register
vc c 0 dc 0
rc0 c c0 1k
rc1 c c1 1k
rc2 c c2 1k
rc3 c c3 1k
rc4 c c4 1k
rc5 c c5 1k
rc6 c c6 1k

xcoarse tp tn c0 c1 c2 c3 c4 c5 c6 0 vdd 0 coarse_bank

* STARTS
* Every plate starts at plate_start, high in the first run and low in the second.
.param plate_start=0 start_high=1.2 start_low=0.3 run_stop=600n
.csparam start_high={start_high} start_low={start_low} run_stop={run_stop} periodc={1/freq}
.csparam swingc={swing}
.ic v(xcoarse.plp0)={plate_start} v(xcoarse.pln0)={plate_start}
.ic v(xcoarse.plp1)={plate_start} v(xcoarse.pln1)={plate_start}
.ic v(xcoarse.plp2)={plate_start} v(xcoarse.pln2)={plate_start}
.ic v(xcoarse.plp3)={plate_start} v(xcoarse.pln3)={plate_start}
.ic v(xcoarse.plp4)={plate_start} v(xcoarse.pln4)={plate_start}
.ic v(xcoarse.plp5)={plate_start} v(xcoarse.pln5)={plate_start}
.ic v(xcoarse.plp6)={plate_start} v(xcoarse.pln6)={plate_start}

.save v(tp) v(tn) i(vtp) i(vtn) i(vsup) v(xcoarse.rest) v(xcoarse.pass_bias)
.save v(xcoarse.plp0) v(xcoarse.plp1) v(xcoarse.plp2) v(xcoarse.plp3)
.save v(xcoarse.plp4) v(xcoarse.plp5) v(xcoarse.plp6)
.save v(xcoarse.pln0) v(xcoarse.pln1) v(xcoarse.pln2) v(xcoarse.pln3)
.save v(xcoarse.pln4) v(xcoarse.pln5) v(xcoarse.pln6)
.save v(xcoarse.on0) v(xcoarse.on1) v(xcoarse.on2) v(xcoarse.on3)
.save v(xcoarse.on4) v(xcoarse.on5) v(xcoarse.on6)

.control
set num_threads=1

* Every vector that lives across analyses is made before the first one and set by index.
* Plate means are taken over whole windows of ten periods, bits 0 and 6 and both sides.
let window = 10*periodc
let count = floor(run_stop/window)
let low_mean = vector(count)
let high_mean = vector(count)
let edge = vector(count)
let run = vector(2)

* REST LEVEL
* and the bank's static current, which is its bias ladders and the rest follower
op
let rest = v(xcoarse.rest)
let pass_bias = v(xcoarse.pass_bias)
let bias = -1e6*i(vsup)
echo "rest_v = $&rest"
echo "pass_bias_v = $&pass_bias"
echo "bias_ua = $&bias"

* RUNS
while run[0] < 2
  if run[0] = 0
    alterparam plate_start = $&start_high
  else
    alterparam plate_start = $&start_low
  end
  reset
  tran 10p $&run_stop 0 10p
  let plate = (v(xcoarse.plp0) + v(xcoarse.pln0) + v(xcoarse.plp6) + v(xcoarse.pln6))/4
  let k = 0
  while k < count
    let edge[k] = (k + 1)*window
    let from = k*window
    let to = (k + 1)*window
    meas tran level avg plate from=$&from to=$&to
    if run[0] = 0
      let high_mean[k] = level
    else
      let low_mean[k] = level
    end
    let k = k + 1
  end

  * LAST WINDOW
  * plate minus switch gate at its peak over every bit, the lowest trough, and the bank's
  * differential conductance from the power it draws
  let from = (count - 1)*window
  let to = count*window
  let peak = vector(7)
  let trough = vector(7)
  let bit = 0
  while bit < 7
    let rise_p = v(xcoarse.plp$&bit) - v(xcoarse.on$&bit)
    let rise_n = v(xcoarse.pln$&bit) - v(xcoarse.on$&bit)
    meas tran top_p max rise_p from=$&from to=$&to
    meas tran top_n max rise_n from=$&from to=$&to
    meas tran low_p min v(xcoarse.plp$&bit) from=$&from to=$&to
    meas tran low_n min v(xcoarse.pln$&bit) from=$&from to=$&to
    let peak[bit] = (top_p gt top_n)*top_p + (top_p le top_n)*top_n
    let trough[bit] = (low_p lt low_n)*low_p + (low_p ge low_n)*low_n
    let bit = bit + 1
  end
  let power = -(v(tp)*i(vtp) + v(tn)*i(vtn))
  meas tran drawn avg power from=$&from to=$&to
  let top = vecmax(peak)
  let bottom = vecmin(trough)
  let siemens = 1e3*2*drawn/(2*swingc)^2
  meas tran rest_end avg v(xcoarse.rest) from=$&from to=$&to
  if run[0] = 0
    echo "high_plate_peak_v = $&top"
    echo "high_plate_trough_v = $&bottom"
    echo "high_bank_ms = $&siemens"
    echo "high_rest_v = $&rest_end"
  else
    echo "low_plate_peak_v = $&top"
    echo "low_plate_trough_v = $&bottom"
    echo "low_bank_ms = $&siemens"
    echo "low_rest_v = $&rest_end"
  end
  destroy
  let run[0] = run[0] + 1
end

* CONVERGENCE
* Both starts end at the same mean when the plates have a DC level. The settling time is
* the end of the last window whose mean is more than 10 mV from the common end.
let final = (high_mean[count - 1] + low_mean[count - 1])/2
let gap = 1e3*(high_mean[count - 1] - low_mean[count - 1])
let high_settle = 0
let low_settle = 0
let k = 0
while k < count
  if abs(high_mean[k] - final) > 10m
    let high_settle = edge[k]*1e9
  end
  if abs(low_mean[k] - final) > 10m
    let low_settle = edge[k]*1e9
  end
  let k = k + 1
end
let high_end = high_mean[count - 1]
let low_end = low_mean[count - 1]
let first_high = high_mean[0]
let first_low = low_mean[0]
echo "high_first_mean_v = $&first_high"
echo "low_first_mean_v = $&first_low"
echo "high_end_mean_v = $&high_end"
echo "low_end_mean_v = $&low_end"
echo "end_gap_mv = $&gap"
echo "high_settle_ns = $&high_settle"
echo "low_settle_ns = $&low_settle"
.endc
.end
