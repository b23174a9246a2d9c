* SUPPLY
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.1
vdriver vdd_drv_src 0 {vdd_drv}
rdriver vdd_drv_src vdd_drv 0.1

* REFERENCE CURRENT
* 50 uA sunk through the iref pin, with 1 Mohm of source impedance (its ac value only serves
* as the input of the noise runs). It steps from ref_from to ref_to, in units of 50 uA, at
* ref_at with a 50 ps edge; by default it runs throughout.
.param ref_from=1 ref_to=1 ref_at=1
iref iref 0 dc {50u * ref_from} ac 1 pwl(0 {50u * ref_from} {ref_at} {50u * ref_from} {ref_at + 50p} {50u * ref_to})
rref iref 0 1meg

* SLEEP
* pd steps from pd_from to pd_to at pd_at with a 50 ps edge through 100 ohm; by default the
* IP stays awake.
.param pd_from=0 pd_to=0 pd_at=1
vpd pd_src 0 dc {vdd * pd_from} pwl(0 {vdd * pd_from} {pd_at} {vdd * pd_from} {pd_at + 50p} {vdd * pd_to})
rpd pd_src pd 100

* ENABLE
* 50 ps edge at en_at through 100 ohm; en_at = -1 holds it high from the start
ven en_src 0 pwl(0 {en_at < 0 ? vdd : 0} {max(en_at, 0) + 1f} {en_at < 0 ? vdd : 0} {max(en_at, 0) + 50p} {vdd})
ren en_src en 100

* CODES
* Logic levels through 1 kohm, bit k of each code. At hop_at the coarse and fine codes step
* to coarse_after and fine_after with a 50 ps edge, as en has. A negative code keeps the
* code, and a negative hop_at (the default) puts the edge at 1 s, past every run, so the
* source holds its DC level throughout. osc_start.sp clears hop_armed for its settling
* passes, which must see the codes before the hop.
.param coarse_after=-1 fine_after=-1 hop_at=-1 hop_armed=1
.func bit(code, k) {floor(code / pow(2, k)) - 2 * floor(code / pow(2, k + 1))}
.func code_after(code, after) {after < 0 ? code : after}
.func hop_time(at, armed) {at < 0 ? 1 : (armed > 0 ? at : 1)}
va0 amp0_src 0 {vdd * bit(amp, 0)}
va1 amp1_src 0 {vdd * bit(amp, 1)}
va2 amp2_src 0 {vdd * bit(amp, 2)}
ra0 amp0_src amp0 1k
ra1 amp1_src amp1 1k
ra2 amp2_src amp2 1k
vc0 c0_src 0 dc {vdd * bit(coarse, 0)} pwl(0 {vdd * bit(coarse, 0)}
+ {hop_time(hop_at, hop_armed)} {vdd * bit(coarse, 0)} {hop_time(hop_at, hop_armed) + 50p} {vdd * bit(code_after(coarse, coarse_after), 0)})
vc1 c1_src 0 dc {vdd * bit(coarse, 1)} pwl(0 {vdd * bit(coarse, 1)}
+ {hop_time(hop_at, hop_armed)} {vdd * bit(coarse, 1)} {hop_time(hop_at, hop_armed) + 50p} {vdd * bit(code_after(coarse, coarse_after), 1)})
vc2 c2_src 0 dc {vdd * bit(coarse, 2)} pwl(0 {vdd * bit(coarse, 2)}
+ {hop_time(hop_at, hop_armed)} {vdd * bit(coarse, 2)} {hop_time(hop_at, hop_armed) + 50p} {vdd * bit(code_after(coarse, coarse_after), 2)})
vc3 c3_src 0 dc {vdd * bit(coarse, 3)} pwl(0 {vdd * bit(coarse, 3)}
+ {hop_time(hop_at, hop_armed)} {vdd * bit(coarse, 3)} {hop_time(hop_at, hop_armed) + 50p} {vdd * bit(code_after(coarse, coarse_after), 3)})
vc4 c4_src 0 dc {vdd * bit(coarse, 4)} pwl(0 {vdd * bit(coarse, 4)}
+ {hop_time(hop_at, hop_armed)} {vdd * bit(coarse, 4)} {hop_time(hop_at, hop_armed) + 50p} {vdd * bit(code_after(coarse, coarse_after), 4)})
vc5 c5_src 0 dc {vdd * bit(coarse, 5)} pwl(0 {vdd * bit(coarse, 5)}
+ {hop_time(hop_at, hop_armed)} {vdd * bit(coarse, 5)} {hop_time(hop_at, hop_armed) + 50p} {vdd * bit(code_after(coarse, coarse_after), 5)})
vc6 c6_src 0 dc {vdd * bit(coarse, 6)} pwl(0 {vdd * bit(coarse, 6)}
+ {hop_time(hop_at, hop_armed)} {vdd * bit(coarse, 6)} {hop_time(hop_at, hop_armed) + 50p} {vdd * bit(code_after(coarse, coarse_after), 6)})
rc0 c0_src c0 1k
rc1 c1_src c1 1k
rc2 c2_src c2 1k
rc3 c3_src c3 1k
rc4 c4_src c4 1k
rc5 c5_src c5 1k
rc6 c6_src c6 1k
vf0 f0_src 0 dc {vdd * bit(fine, 0)} pwl(0 {vdd * bit(fine, 0)}
+ {hop_time(hop_at, hop_armed)} {vdd * bit(fine, 0)} {hop_time(hop_at, hop_armed) + 50p} {vdd * bit(code_after(fine, fine_after), 0)})
vf1 f1_src 0 dc {vdd * bit(fine, 1)} pwl(0 {vdd * bit(fine, 1)}
+ {hop_time(hop_at, hop_armed)} {vdd * bit(fine, 1)} {hop_time(hop_at, hop_armed) + 50p} {vdd * bit(code_after(fine, fine_after), 1)})
vf2 f2_src 0 dc {vdd * bit(fine, 2)} pwl(0 {vdd * bit(fine, 2)}
+ {hop_time(hop_at, hop_armed)} {vdd * bit(fine, 2)} {hop_time(hop_at, hop_armed) + 50p} {vdd * bit(code_after(fine, fine_after), 2)})
vf3 f3_src 0 dc {vdd * bit(fine, 3)} pwl(0 {vdd * bit(fine, 3)}
+ {hop_time(hop_at, hop_armed)} {vdd * bit(fine, 3)} {hop_time(hop_at, hop_armed) + 50p} {vdd * bit(code_after(fine, fine_after), 3)})
vf4 f4_src 0 dc {vdd * bit(fine, 4)} pwl(0 {vdd * bit(fine, 4)}
+ {hop_time(hop_at, hop_armed)} {vdd * bit(fine, 4)} {hop_time(hop_at, hop_armed) + 50p} {vdd * bit(code_after(fine, fine_after), 4)})
vf5 f5_src 0 dc {vdd * bit(fine, 5)} pwl(0 {vdd * bit(fine, 5)}
+ {hop_time(hop_at, hop_armed)} {vdd * bit(fine, 5)} {hop_time(hop_at, hop_armed) + 50p} {vdd * bit(code_after(fine, fine_after), 5)})
vf6 f6_src 0 dc {vdd * bit(fine, 6)} pwl(0 {vdd * bit(fine, 6)}
+ {hop_time(hop_at, hop_armed)} {vdd * bit(fine, 6)} {hop_time(hop_at, hop_armed) + 50p} {vdd * bit(code_after(fine, fine_after), 6)})
rf0 f0_src f0 1k
rf1 f1_src f1 1k
rf2 f2_src f2 1k
rf3 f3_src f3 1k
rf4 f4_src f4 1k
rf5 f5_src f5 1k
rf6 f6_src f6 1k

* OSCILLATOR, ITS INDUCTOR AND ITS LOAD
xdut vdd 0 pd en iref amp0 amp1 amp2 c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 tp tn lo_p lo_n haltank
xinductor tp tn inductor
xload_p lo_p vdd_drv 0 lo_load
xload_n lo_n vdd_drv 0 lo_load

* TRANSIENT STEP
* Every oscillator run keeps this maximum step; make step-check halves it.
.param max_step=1.5p
.csparam step_limit={max_step}
