* haltank start-up, every capacitor switched in
.include cells/haltank.sp
.include cells/fine_bank.sp
.include benches/lo_load.sp
.include benches/osc_pins.sp

.param amp=4 coarse=127 fine=127 en_at=1n

* The slowest corner (slow, 70 C) holds 0.5 Vpp about 13 ns after en from 1 mV, which leaves
* some 18 cycles of check.
.param startup_stop=22n
.csparam startup_stop={startup_stop} en_at={en_at}

* STEP
* The swing's envelope sets the start-up time, and the phase error of a 3 ps step does
* not move it. Halving the step to 1.5 ps left it within one cycle.
.param max_step=3p

* START
* 1 mV across the tank at en_at with no current in its inductor. The operating point with en
* low is balanced, and a current pulse across the tank ends as en starts to rise. It lasts
* 20 ps, a twentieth of a period, so the inductor carries about 2 uA at en_at (1.8 uA at typ,
* 0 C). A first run to en_at reads the step that seed_guess gives on this corner's tank at
* these codes, and the start-up run scales the pulse to 1 mV.
.param start=1m seed_guess=50u seed={seed_guess}
.csparam start={start} seed_guess={seed_guess}
iseed tn tp pulse(0 {seed} {en_at - 20p} 5p 5p 10p 1)
.save v(tp) v(tn) v(en) v(xdut.xtail.gate) v(xdut.pbias)

.control
set num_threads=1
tran 1p $&en_at 0 $&step_limit
let vd = v(tp) - v(tn)
meas tran seed_step find vd at=$&en_at
let seed_size = seed_guess * start / seed_step
let seed_fc = 1e15 * 15p * seed_size
echo "seed_fc = $&seed_fc"
alterparam seed = $&seed_size
reset
tran 1p $&startup_stop 0 $&step_limit
let vd = v(tp) - v(tn)
set wr_singlescale
set wr_vecnames
let enable = v(en)
wrdata osc.txt vd enable

* ENABLE KICK
* How far the tail mirror's gate line falls within 15 ns of enable, how far it strays from
* 1 ns after enable on, once the switches have closed, and how high pbias rises
let from = en_at
let after = en_at + 1n
let to = en_at + 15n
meas tran gate_before find v(xdut.xtail.gate) at=$&from
meas tran gate_low min v(xdut.xtail.gate) from=$&from to=$&to
meas tran gate_late_low min v(xdut.xtail.gate) from=$&after to=$&to
meas tran gate_late_high max v(xdut.xtail.gate) from=$&after to=$&to
meas tran pbias_before find v(xdut.pbias) at=$&from
meas tran pbias_high max v(xdut.pbias) from=$&from to=$&to
let drop = 1000 * (gate_before - gate_low)
let late_low = gate_before - gate_late_low
let late_high = gate_late_high - gate_before
let late = 1000 * ((late_low gt late_high) * late_low + (late_low le late_high) * late_high)
let before = 1000 * pbias_before
let peak = 1000 * pbias_high
echo "gate_drop_mv = $&drop"
echo "gate_late_mv = $&late"
echo "pbias_before_mv = $&before"
echo "pbias_peak_mv = $&peak"
rusage time
.endc
.end
