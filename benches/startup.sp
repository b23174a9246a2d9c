* haltank start-up, every capacitor switched in
.include cells/haltank.sp
.include cells/fine_bank.sp
.include benches/lo_load.sp
.include benches/osc_pins.sp

.param amp=4 coarse=127 fine=127 en_at=1n
.param kick=0

* The slowest corner holds 0.5 Vpp by about 12.6 ns, which leaves 12 cycles of check.
.param startup_stop=18n
.csparam startup_stop={startup_stop} en_at={en_at}

* STEP
* The swing's envelope sets the start-up time, and the phase error of a 3 ps step does
* not move it. Halving the step to 1.5 ps left it within one cycle.
.param max_step=3p

* 1 mV differential imbalance about the operating point with en low
.ic v(tp)={kick + 0.5m} v(tn)={kick - 0.5m}
.save v(tp) v(tn) v(en) v(xdut.xtail.gate) v(xdut.pbias)

.control
set num_threads=1
op
let common = v(tp)
alterparam kick = $&common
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
