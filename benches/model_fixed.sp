* model parameters, the tank less its banks at coarse 64 and fine 64
.param amp=4 coarse=64 fine=64 en_at=-1

* PROBED TOP LEVEL
* haltank_probe.sp is cells/haltank.sp with a 1 A test current across the tank nodes and a
* 0 V ammeter in the tail, written into the run folder by tools/model.py.
.include haltank_probe.sp
.include cells/fine_bank.sp
.include benches/lo_load.sp
.include benches/osc_pins.sp

.save v(tp) v(tn) v.xdut.vtail_probe#branch l.xinductor.l1#branch

.control
set num_threads=1
* made before the first analysis so that they outlive it
let common = vector(1)
let tail = vector(1)
op
let common[0] = v(tp)
let tail[0] = v.xdut.vtail_probe#branch
ac lin 1 2.4e9 2.4e9

* Everything across the tank, less the inductor's series branch
let vd = v(tp) - v(tn)
let admittance = 1/vd - l.xinductor.l1#branch/vd
let capacitance = imag(admittance)/(2*pi*2.4e9)
let conductance = real(admittance)
print common tail capacitance conductance > fixed.txt
.endc
