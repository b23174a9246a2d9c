* haltank phase noise, a Leeson estimate from .noise, coarse 64 and fine 64
.param amp=4 coarse=64 fine=64 en_at=-1
.include benches/osc_start.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* DEVICE NOISE AT THE RUNNING BIAS
* The node saves above would starve the noise runs, so they are dropped first.
* A summary point per step keeps each device's contribution, here the inductor's loss.
* The spectrum is the plot before the integrated one, whose number depends on the runs before.
* ngspice has no noise analysis on KLU, so the noise runs go back to the sparse solver.
delete all
option sparse
noise v(tp, tn) iref lin 101 2.0g 3.0g 1
setplot previous
wrdata noise_on.txt onoise_spectrum onoise_r.xinductor.r1 onoise_r.xinductor.r2

* PASSIVE TANK
* With the core off the tank's output noise is 4kT Re(Z), which gives R_p and Q. en is low and
* the reference source is stopped (its 1 Mohm kept), so the mirror carries only what the
* 1 Mohm draws through the diode, under 1 uA, while the banks keep their running bias.
alterparam en_at = 1
alterparam ref_from = 0
alterparam ref_to = 0
reset
delete all
option sparse
noise v(tp, tn) iref lin 251 2.0g 3.0g 1
setplot previous
wrdata noise_off.txt onoise_spectrum onoise_r.xinductor.r1 onoise_r.xinductor.r2
rusage time
.endc
.end
