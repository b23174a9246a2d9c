.include cells/haltank.sp
.include cells/fine_bank.sp
.include benches/lo_load.sp
.include benches/osc_pins.sp

* RUNS
* A deck makes one run, or two with fine_second or its own temperatures.
* A negative setting keeps the deck's code or the corner's temperature.
.param runs=1 fine_second=-1 temp_first=-1000 temp_second=-1000
.param read_from=1n run_stop=6n
.csparam runs={runs} fine_second={fine_second} temp_first={temp_first} temp_second={temp_second}
.csparam read_from={read_from} run_stop={run_stop}

* SETTLED START
* Every run starts at the oscillator's steady state, so it is read from 1 ns. A 70 mV
* differential kick holds about the tank's final energy in the inductor, centred on the
* running common mode, and every slow node starts at its running level (level_k, the list
* below) plus its share of the kick.
.param kick=0 kick_half=35m
.csparam kick_half={kick_half}
.param settle_first=4n settle_second=4n settle_step=6p
.csparam settle_first={settle_first} settle_second={settle_second} settle_step={settle_step}
.ic v(tp)={kick + kick_half} v(tn)={kick - kick_half}
.param gate_share=0 bank_share=0 buffer_share=0 plate_share=0
.param level_0=0 level_1=0 level_2=0 level_3=0 level_4=0 level_5=0 level_6=0 level_7=0
.param level_8=0 level_9=0 level_10=0 level_11=0 level_12=0 level_13=0 level_14=0
.param level_15=0 level_16=0 level_17=0 level_18=0 level_19=0 level_20=0 level_21=0
* 0 the tail mirror's gate line, 1 to 3 the AC-coupled pairs (PMOS gates, bank nodes, buffer
* inputs) as the mean of their two sides
.ic v(xdut.xtail.gate)={level_0}
.ic v(xdut.xcore.gp1)={level_1 - gate_share} v(xdut.xcore.gp2)={level_1 + gate_share}
.ic v(xdut.xfine.bp)={level_2 + bank_share} v(xdut.xfine.bn)={level_2 - bank_share}
.ic v(xdut.xbuffer_p.bias)={level_3 + buffer_share} v(xdut.xbuffer_n.bias)={level_3 - buffer_share}
* 4 to 14 the tail's own nodes, whose running means differ from their DC levels; a start at
* the DC levels steps the mirror's gate line through the units' drain capacitance
.ic v(xdut.tail)={level_4} v(xdut.xtail.d0)={level_5} v(xdut.xtail.d1)={level_6}
.ic v(xdut.xtail.d2)={level_7} v(xdut.xtail.d3)={level_8} v(xdut.xtail.e0)={level_9}
.ic v(xdut.xtail.e1)={level_10} v(xdut.xtail.e2)={level_11} v(xdut.xtail.rd)={level_12}
.ic v(xdut.xtail.rep)={level_13} v(xdut.pbias)={level_14}
* 15 to 21 the coarse plates, bit 0 to 6, as the mean of their two sides
.ic v(xdut.xcoarse.plp0)={level_15 + plate_share} v(xdut.xcoarse.pln0)={level_15 - plate_share}
.ic v(xdut.xcoarse.plp1)={level_16 + plate_share} v(xdut.xcoarse.pln1)={level_16 - plate_share}
.ic v(xdut.xcoarse.plp2)={level_17 + plate_share} v(xdut.xcoarse.pln2)={level_17 - plate_share}
.ic v(xdut.xcoarse.plp3)={level_18 + plate_share} v(xdut.xcoarse.pln3)={level_18 - plate_share}
.ic v(xdut.xcoarse.plp4)={level_19 + plate_share} v(xdut.xcoarse.pln4)={level_19 - plate_share}
.ic v(xdut.xcoarse.plp5)={level_20 + plate_share} v(xdut.xcoarse.pln5)={level_20 - plate_share}
.ic v(xdut.xcoarse.plp6)={level_21 + plate_share} v(xdut.xcoarse.pln6)={level_21 - plate_share}

.save v(tp) v(tn) v(xdut.xtail.gate) v(xdut.pbias) v(xdut.xcore.gp1) v(xdut.xcore.gp2)
.save v(xdut.xfine.bp) v(xdut.xfine.bn) v(xdut.xbuffer_p.bias) v(xdut.xbuffer_n.bias)
.save v(xdut.tail) v(xdut.xtail.d0) v(xdut.xtail.d1) v(xdut.xtail.d2) v(xdut.xtail.d3)
.save v(xdut.xtail.e0) v(xdut.xtail.e1) v(xdut.xtail.e2) v(xdut.xtail.rd) v(xdut.xtail.rep)
.save v(xdut.xcoarse.plp0) v(xdut.xcoarse.plp1) v(xdut.xcoarse.plp2) v(xdut.xcoarse.plp3)
.save v(xdut.xcoarse.plp4) v(xdut.xcoarse.plp5) v(xdut.xcoarse.plp6)
.save v(xdut.xcoarse.pln0) v(xdut.xcoarse.pln1) v(xdut.xcoarse.pln2) v(xdut.xcoarse.pln3)
.save v(xdut.xcoarse.pln4) v(xdut.xcoarse.pln5) v(xdut.xcoarse.pln6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Every vector that lives across analyses is made before the first one and set by index.
let run = vector(2)
let temperature = vector(2)
let pass = vector(2)
let centre = vector(2)
let swing = vector(2)
let level = vector(22)
let early = vector(22)
let late = vector(22)
let target = vector(22)
let bank_rest = vector(2)
let plate_rest = vector(7)
let kick_size = vector(2)
let k = 0
* The nominal kick, kept before alterparam rewrites kick_half for the second run
let kick_nominal = kick_half
* the tail's own nodes, levels 4 to 14 in the order of their .ic lines
set tail_nodes = ( xdut.tail xdut.xtail.d0 xdut.xtail.d1 xdut.xtail.d2 xdut.xtail.d3 xdut.xtail.e0 xdut.xtail.e1 xdut.xtail.e2 xdut.xtail.rd xdut.xtail.rep xdut.pbias )

while run[0] < runs

  * RUN SETTINGS
  let temperature[0] = temp_first
  if run[0] = 1
    let temperature[0] = temp_second
    if fine_second >= 0
      alterparam fine = $&fine_second
    end
  end
  reset
  let celsius = temperature[0]
  if celsius > -300
    option temp = $&celsius
  end

  * DC LEVELS
  op
  let kick_size[0] = kick_nominal
  let centre[0] = v(tp)
  let level[0] = v(xdut.xtail.gate)
  let level[1] = (v(xdut.xcore.gp1) + v(xdut.xcore.gp2))/2
  let level[2] = (v(xdut.xfine.bp) + v(xdut.xfine.bn))/2
  let level[3] = (v(xdut.xbuffer_p.bias) + v(xdut.xbuffer_n.bias))/2
  let k = 4
  foreach node $tail_nodes
    let level[k] = v($node)
    let k = k + 1
  end
  let bank_rest[0] = level[2]
  foreach bit 0 1 2 3 4 5 6
    let plate_rest[$bit] = (v(xdut.xcoarse.plp$bit) + v(xdut.xcoarse.pln$bit))/2
    let level[15 + $bit] = plate_rest[$bit]
  end

  * TWO SETTLING PASSES AND THE RUN
  * The first pass, 4 ns at a 6 ps step from the DC levels, finds the running levels. The
  * second, 4 ns from those levels, measures how far each slow node jumps over its first
  * cycles, which the run's start then takes out. The slow nodes are set to where they settle:
  * the PMOS gates, biased through 22 kohm with no DC load, at pbias; the bank nodes, behind
  * their divider, at their DC level; an off coarse plate at rest plus 0.67 of the tank's
  * single-ended amplitude, which the bank alone gives within 10 mV at typ, slow and fast
  * (benches/plate_bias.sp); the gate line and the buffers' self-bias at the second pass's
  * last cycles. The kick's centre takes out the tank common mode's own jump, which the
  * coupling capacitors would carry onto the PMOS gates, and its size is scaled by the second
  * pass's swing over its last cycles against its first two. The tail's own nodes follow
  * within a cycle and start at those last cycles.
  let pass[0] = 0
  while pass[0] < 3
    let k = 0
    while k < 22
      let value = level[k]
      alterparam level_$&k = $&value
      let k = k + 1
    end
    let value = centre[0]
    alterparam kick = $&value
    let value = kick_size[0]
    alterparam kick_half = $&value
    let value = 0.85*kick_size[0]
    alterparam gate_share = $&value
    let value = 0.58*kick_size[0]
    alterparam bank_share = $&value
    let value = 0.4*kick_size[0]
    alterparam buffer_share = $&value
    let value = 0.82*kick_size[0]
    alterparam plate_share = $&value
    * A code hop (osc_pins.sp) belongs to the run alone.
    if pass[0] = 2
      alterparam hop_armed = 1
    else
      alterparam hop_armed = 0
    end
    reset
    let celsius = temperature[0]
    if celsius > -300
      option temp = $&celsius
    end
    if pass[0] = 2
      break
    end
    if pass[0] = 0
      tran $&settle_step $&settle_first 0 $&settle_step
    else
      tran $&settle_step $&settle_second 0 $&settle_step
    end

    * Means over whole cycles: the first two, and the last four.
    let vd = v(tp) - v(tn)
    meas tran first when vd=0 rise=1
    meas tran third when vd=0 rise=3
    meas tran final when vd=0 rise=last
    let from_late = final - 2*(third - first)
    meas tran x avg v(xdut.xtail.gate) from=$&first to=$&third
    let early[0] = x
    meas tran x avg v(xdut.xtail.gate) from=$&from_late to=$&final
    let late[0] = x
    meas tran x avg v(xdut.xcore.gp1) from=$&first to=$&third
    meas tran y avg v(xdut.xcore.gp2) from=$&first to=$&third
    let early[1] = (x + y)/2
    meas tran x avg v(xdut.xcore.gp1) from=$&from_late to=$&final
    meas tran y avg v(xdut.xcore.gp2) from=$&from_late to=$&final
    let late[1] = (x + y)/2
    meas tran x avg v(xdut.xfine.bp) from=$&first to=$&third
    meas tran y avg v(xdut.xfine.bn) from=$&first to=$&third
    let early[2] = (x + y)/2
    meas tran x avg v(xdut.xfine.bp) from=$&from_late to=$&final
    meas tran y avg v(xdut.xfine.bn) from=$&from_late to=$&final
    let late[2] = (x + y)/2
    meas tran x avg v(xdut.xbuffer_p.bias) from=$&first to=$&third
    meas tran y avg v(xdut.xbuffer_n.bias) from=$&first to=$&third
    let early[3] = (x + y)/2
    meas tran x avg v(xdut.xbuffer_p.bias) from=$&from_late to=$&final
    meas tran y avg v(xdut.xbuffer_n.bias) from=$&from_late to=$&final
    let late[3] = (x + y)/2
    let k = 4
    foreach node $tail_nodes
      meas tran x avg v($node) from=$&from_late to=$&final
      let late[k] = x
      let k = k + 1
    end
    foreach bit 0 1 2 3 4 5 6
      meas tran x avg v(xdut.xcoarse.plp$bit) from=$&first to=$&third
      meas tran y avg v(xdut.xcoarse.pln$bit) from=$&first to=$&third
      let early[15 + $bit] = (x + y)/2
      meas tran x avg v(xdut.xcoarse.plp$bit) from=$&from_late to=$&final
      meas tran y avg v(xdut.xcoarse.pln$bit) from=$&from_late to=$&final
      let late[15 + $bit] = (x + y)/2
    end
    meas tran x avg v(tp) from=$&first to=$&third
    meas tran y avg v(tn) from=$&first to=$&third
    let centre[1] = (x + y)/2
    meas tran x avg v(tp) from=$&from_late to=$&final
    meas tran y avg v(tn) from=$&from_late to=$&final
    if pass[0] = 0
      let centre[0] = (x + y)/2
    else
      let centre[0] = centre[0] + (x + y)/2 - centre[1]
    end
    meas tran x max vd from=$&first to=$&third
    meas tran y min vd from=$&first to=$&third
    let swing[1] = (x - y)/4
    meas tran x max vd from=$&from_late to=$&final
    meas tran y min vd from=$&from_late to=$&final
    let swing[0] = (x - y)/4
    if pass[0] = 1
      let kick_size[0] = kick_size[0]*swing[0]/swing[1]
    end

    * Where each node settles
    let k = 0
    while k < 22
      let target[k] = late[k]
      let k = k + 1
    end
    let target[1] = late[14]
    let target[2] = bank_rest[0]
    foreach bit 0 1 2 3 4 5 6
      if plate_rest[$bit] > 0.1
        let target[15 + $bit] = plate_rest[$bit] + 0.67*swing[0]
      end
    end

    * The first pass starts the second at those levels; the second takes out its own jumps
    * from the slow nodes. The tail's own nodes start at their last cycles.
    let k = 0
    while k < 22
      if pass[0] = 0
        let level[k] = target[k]
      else
        let level[k] = level[k] + target[k] - early[k]
        if k > 3
          if k < 15
            let level[k] = target[k]
          end
        end
      end
      let k = k + 1
    end
    let pass[0] = pass[0] + 1
  end

  * RUN
  let index = run[0]
  let value = centre[0]
  echo "run $&index starts at common mode $&value"
  tran 1p $&run_stop $&read_from $&step_limit
  let vd = v(tp) - v(tn)
  if run[0] = 0
    wrdata osc0.txt vd
  else
    wrdata osc1.txt vd
  end
  rusage time
  let run[0] = run[0] + 1
end
.endc
