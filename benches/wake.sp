* haltank wake from sleep with en low, then enable, coarse 64 and fine 64
.include cells/haltank.sp
.include cells/fine_bank.sp
.include benches/lo_load.sp
.include benches/osc_pins.sp

* SEQUENCE
* The run starts at the operating point in sleep with the reference stopped. At 10 ns pd
* falls and the reference source steps back to 50 uA. en rises 1.5 us later, so the last
* 100 ns before it give every node's standby value. With asleep=0 the run starts awake in
* standby instead and en rises at 10 ns.
.param amp=4 coarse=64 fine=64
.param asleep=1
.param pd_from={asleep} pd_to=0 pd_at=10n ref_from={1 - asleep} ref_to=1 ref_at=10n
.param standby_for={asleep * 1.5u}
.param en_at={10n + standby_for}
.param wake_stop={10n + standby_for + 20n}
.csparam wake_stop={wake_stop} en_at={en_at}

* START
* 1 mV across the tank at en_at with no current in its inductor, as in the start-up bench: a
* 20 ps current pulse across the tank that ends as en starts to rise. A first short run,
* awake in standby, reads the step that seed_guess gives on this corner's tank at these
* codes, and the wake run scales the pulse to 1 mV.
.param start=1m seed_guess=50u seed={seed_guess}
.csparam start={start} seed_guess={seed_guess}
iseed tn tp pulse(0 {seed} {en_at - 20p} 5p 5p 10p 1)

* STEP
* The step is held to 1 ns, and the truncation error sets it once the oscillator runs. A
* maximum step of 3 ps over the whole run would cost some 500,000 steps of a quiet circuit.
.param wake_step=1n
.csparam wake_step={wake_step}

.save v(pd) v(en) v(tp) v(tn) i(vsupply)
.save v(xdut.xtail.gate) v(xdut.pbias) v(xdut.tail) v(xdut.xcore.gp1) v(xdut.xcore.gp2)
.save v(xdut.xfine.bp) v(xdut.xfine.bn) v(xdut.xcoarse.rest) v(xdut.xcoarse.pass_bias)
.save v(xdut.xcoarse.follow_bias)
.save v(xdut.xcoarse.plp0) v(xdut.xcoarse.plp1) v(xdut.xcoarse.plp2) v(xdut.xcoarse.plp3)
.save v(xdut.xcoarse.plp4) v(xdut.xcoarse.plp5)
.save v(xdut.xcoarse.pln0) v(xdut.xcoarse.pln1) v(xdut.xcoarse.pln2) v(xdut.xcoarse.pln3)
.save v(xdut.xcoarse.pln4) v(xdut.xcoarse.pln5)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam asleep = 0
reset
tran $&wake_step $&en_at
let vd = v(tp) - v(tn)
meas tran seed_step find vd at=$&en_at
let seed_size = seed_guess * start / seed_step
let seed_fc = 1e15 * 15p * seed_size
echo "seed_fc = $&seed_fc"
alterparam asleep = 1
alterparam seed = $&seed_size
reset
tran $&wake_step $&wake_stop

* RECORD
* Bias nodes by name for tools/osc_post.py; bits 0 to 5 are the off plates at coarse 64.
let pd = v(pd)
let enable = v(en)
let supply = -i(vsupply)
let vd = v(tp) - v(tn)
let tank = (v(tp) + v(tn))/2
let gate = v(xdut.xtail.gate)
let pbias = v(xdut.pbias)
let tail = v(xdut.tail)
let core_gate_p = v(xdut.xcore.gp1)
let core_gate_n = v(xdut.xcore.gp2)
let bank_p = v(xdut.xfine.bp)
let bank_n = v(xdut.xfine.bn)
let rest = v(xdut.xcoarse.rest)
let pass_bias = v(xdut.xcoarse.pass_bias)
let follow_bias = v(xdut.xcoarse.follow_bias)
foreach bit 0 1 2 3 4 5
  let plate_p$bit = v(xdut.xcoarse.plp$bit)
  let plate_n$bit = v(xdut.xcoarse.pln$bit)
end
wrdata wake.txt pd enable supply vd tank gate pbias tail core_gate_p core_gate_n bank_p bank_n rest pass_bias follow_bias plate_p0 plate_n0 plate_p1 plate_n1 plate_p2 plate_n2 plate_p3 plate_n3 plate_p4 plate_n4 plate_p5 plate_n5
rusage time
.endc
.end
