.include cells/haltank.sp
.include cells/fine_bank.sp
.include benches/lo_load.sp
.include benches/osc_pins.sp

* RUNS
* A deck makes one run, or two with fine_second or its own temperatures.
* A negative setting keeps the deck's code or the corner's temperature.
.param runs=1 fine_second=-1 temp_first=-1000 temp_second=-1000
.param read_from=8.5n run_stop=13.5n
.csparam runs={runs} fine_second={fine_second} temp_first={temp_first} temp_second={temp_second}
.csparam read_from={read_from} run_stop={run_stop}

* SETTLED START
* Every run starts close to the oscillator's steady state. A 70 mV differential kick holds
* about the tank's final energy in the inductor, because a larger one overshoots and charges
* every coupling capacitor away from its settled level. The kick is centred on the running
* common mode, and each AC-coupled node starts at its DC level plus its share of the kick.
* The buffer input's share is small because the inverter's Miller capacitance loads it.
.param kick=0 kick_half=35m
.csparam kick_half={kick_half}
.ic v(xdut.tp)={kick + kick_half} v(xdut.tn)={kick - kick_half}
.param gate_p=0 gate_n=0 bank_p=0 bank_n=0 buffer_p=0 buffer_n=0 reference=0
.ic v(iref)={reference}
.ic v(xdut.xcore.gp1)={gate_p} v(xdut.xcore.gp2)={gate_n}
.ic v(xdut.xfine.bp)={bank_p} v(xdut.xfine.bn)={bank_n}
.ic v(xdut.xbuffer_p.bias)={buffer_p} v(xdut.xbuffer_n.bias)={buffer_n}
.param plate_p0=0 plate_p1=0 plate_p2=0 plate_p3=0 plate_p4=0 plate_p5=0 plate_p6=0
.param plate_n0=0 plate_n1=0 plate_n2=0 plate_n3=0 plate_n4=0 plate_n5=0 plate_n6=0
.ic v(xdut.xcoarse.plp0)={plate_p0} v(xdut.xcoarse.plp1)={plate_p1} v(xdut.xcoarse.plp2)={plate_p2}
.ic v(xdut.xcoarse.plp3)={plate_p3} v(xdut.xcoarse.plp4)={plate_p4} v(xdut.xcoarse.plp5)={plate_p5}
.ic v(xdut.xcoarse.plp6)={plate_p6}
.ic v(xdut.xcoarse.pln0)={plate_n0} v(xdut.xcoarse.pln1)={plate_n1} v(xdut.xcoarse.pln2)={plate_n2}
.ic v(xdut.xcoarse.pln3)={plate_n3} v(xdut.xcoarse.pln4)={plate_n4} v(xdut.xcoarse.pln5)={plate_n5}
.ic v(xdut.xcoarse.pln6)={plate_n6}

.save v(xdut.tp) v(xdut.tn) v(iref) v(xdut.pbias) v(xdut.xcore.gp1) v(xdut.xcore.gp2)
.save v(xdut.xfine.bp) v(xdut.xfine.bn) v(xdut.xbuffer_p.bias) v(xdut.xbuffer_n.bias)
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
let centre = vector(2)
let temperature = vector(2)
let plate_rest = vector(7)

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
  let kick_at = v(xdut.tp)
  let level = v(iref)
  alterparam reference = $&level
  let level = v(xdut.xcore.gp1) - 0.85*kick_half
  alterparam gate_p = $&level
  let level = v(xdut.xcore.gp2) + 0.85*kick_half
  alterparam gate_n = $&level
  let level = v(xdut.xfine.bp) + 0.58*kick_half
  alterparam bank_p = $&level
  let level = v(xdut.xfine.bn) - 0.58*kick_half
  alterparam bank_n = $&level
  let level = v(xdut.xbuffer_p.bias) + 0.4*kick_half
  alterparam buffer_p = $&level
  let level = v(xdut.xbuffer_n.bias) - 0.4*kick_half
  alterparam buffer_n = $&level
  foreach bit 0 1 2 3 4 5 6
    let plate_rest[$bit] = (v(xdut.xcoarse.plp$bit) + v(xdut.xcoarse.pln$bit))/2
    let level = v(xdut.xcoarse.plp$bit) + 0.82*kick_half
    alterparam plate_p$bit = $&level
    let level = v(xdut.xcoarse.pln$bit) - 0.82*kick_half
    alterparam plate_n$bit = $&level
  end

  * SETTLING RUN
  * An 8 ns run at a coarse step finds the running common mode, which centres the kick so
  * that the PMOS gates, recovering through 22 kohm (13 ns), start at pbias, their settled
  * mean. It also gives the levels of the other slow nodes: the buffers' self-bias, the
  * bank nodes, the tail mirror's gate line and the tank's amplitude. A window of about
  * 5 cycles biases each side's mean, so only sums of the two sides are used. The step
  * moves these levels slightly, and the swing still relaxes to its current limit over
  * some 3 ns, so the measured run is read from 8.5 ns.
  *
  * An off coarse plate pumps up from rest over some 30 ns, so it starts at its running level
  * instead, rest plus 0.67 of the tank's amplitude, which the bank alone gives within 10 mV
  * at typ, slow and fast (benches/plate_bias.sp). An on plate sits at vss.
  alterparam kick = $&kick_at
  reset
  let celsius = temperature[0]
  if celsius > -300
    option temp = $&celsius
  end
  tran 4p 8n 0 4p
  meas tran tp_mean avg v(xdut.tp) from=6n to=8n
  meas tran tn_mean avg v(xdut.tn) from=6n to=8n
  let centre[0] = (tp_mean + tn_mean)/2
  meas tran reference_mean avg v(iref) from=6n to=8n
  alterparam reference = $&reference_mean
  meas tran pbias_mean avg v(xdut.pbias) from=6n to=8n
  let level = pbias_mean - 0.85*kick_half
  alterparam gate_p = $&level
  let level = pbias_mean + 0.85*kick_half
  alterparam gate_n = $&level
  meas tran bank_p_mean avg v(xdut.xfine.bp) from=6n to=8n
  meas tran bank_n_mean avg v(xdut.xfine.bn) from=6n to=8n
  let level = (bank_p_mean + bank_n_mean)/2 + 0.58*kick_half
  alterparam bank_p = $&level
  let level = (bank_p_mean + bank_n_mean)/2 - 0.58*kick_half
  alterparam bank_n = $&level
  meas tran buffer_p_mean avg v(xdut.xbuffer_p.bias) from=6n to=8n
  meas tran buffer_n_mean avg v(xdut.xbuffer_n.bias) from=6n to=8n
  let level = (buffer_p_mean + buffer_n_mean)/2 + 0.4*kick_half
  alterparam buffer_p = $&level
  let level = (buffer_p_mean + buffer_n_mean)/2 - 0.4*kick_half
  alterparam buffer_n = $&level
  meas tran tp_high max v(xdut.tp) from=6n to=8n
  meas tran tp_low min v(xdut.tp) from=6n to=8n
  meas tran tn_high max v(xdut.tn) from=6n to=8n
  meas tran tn_low min v(xdut.tn) from=6n to=8n
  let amplitude = (tp_high - tp_low + tn_high - tn_low)/4
  foreach bit 0 1 2 3 4 5 6
    meas tran plate_p avg v(xdut.xcoarse.plp$bit) from=6n to=8n
    meas tran plate_n avg v(xdut.xcoarse.pln$bit) from=6n to=8n
    let plate_level = (plate_p + plate_n)/2
    if plate_rest[$bit] > 0.1
      let plate_level = plate_rest[$bit] + 0.67*amplitude
    end
    let level = plate_level + 0.82*kick_half
    alterparam plate_p$bit = $&level
    let level = plate_level - 0.82*kick_half
    alterparam plate_n$bit = $&level
  end

  * RUN
  let kick_at = centre[0]
  let index = run[0]
  echo "run $&index starts at common mode $&kick_at"
  alterparam kick = $&kick_at
  reset
  let celsius = temperature[0]
  if celsius > -300
    option temp = $&celsius
  end
  tran 1p $&run_stop $&read_from $&step_limit
  let vd = v(xdut.tp) - v(xdut.tn)
  if run[0] = 0
    wrdata osc0.txt vd
  else
    wrdata osc1.txt vd
  end
  rusage time
  let run[0] = run[0] + 1
end
.endc
