* haltank start-up, every capacitor switched in
.include cells/haltank.sp
.include cells/fine_bank.sp
.include benches/lo_load.sp
.include benches/osc_pins.sp

.param amp=4 coarse=127 fine=127 en_at=1n
.param kick=0

* The slowest corner holds 0.5 Vpp by about 12.6 ns, which leaves 12 cycles of check.
.param startup_stop=18n
.csparam startup_stop={startup_stop}

* STEP
* The swing's envelope sets the start-up time, and the phase error of a 3 ps step does
* not move it. Halving the step to 1.5 ps left it within one cycle.
.param max_step=3p

* 1 mV differential imbalance about the operating point with en low
.ic v(tp)={kick + 0.5m} v(tn)={kick - 0.5m}
.save v(tp) v(tn) v(en)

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
rusage time
.endc
.end
