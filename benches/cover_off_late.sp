* haltank coverage, every capacitor switched out, frequency read late
.param amp=4 coarse=0 fine=0 en_at=-1
.include benches/osc_start.sp

.control
set num_threads=1
op
let common = v(xdut.tp)
alterparam kick = $&common
reset

* The window starts at 24 ns because the PMOS gate bias recovers from the onset step with a
* time constant near 13 ns, and the 3 to 9 ns window of cover_off reads high until then.
tran 1p 30n 24n $&step_limit
let vd = v(xdut.tp) - v(xdut.tn)
set wr_singlescale
set wr_vecnames
wrdata osc.txt vd
rusage time
.endc
.end
