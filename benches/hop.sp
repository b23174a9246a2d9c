* haltank coarse hop from 63 to 64, with the fine code one coarse step lower
.param amp=4 coarse=63 fine=110 en_at=-1
.include benches/osc_start.sp

* HOP
* Every coarse bit flips. The hop waits until 36 ns, so the frequency before it is read
* (33 to 36 ns) after the start's slowest mode, the PMOS gates' return to pbias through
* 22 kohm (about 13 ns), has decayed: at 64,64 and typ the frequency still rose by 174 ppm
* from 4 to 26 ns. The off plates of bits 0 to 5 take about 30 ns to settle after a code
* step, and the run goes on 60 ns past the hop.
.param coarse_after=64 fine_after=61 hop_at=36n run_stop=96n
.save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6)
.save v(f0) v(f1) v(f2) v(f3) v(f4) v(f5) v(f6)

* RECORD
* The code pins go with the waveform, so the hop and its codes are read from the run itself.
.control
let common = (v(tp) + v(tn))/2
foreach bit 0 1 2 3 4 5 6
  let coarse$bit = v(c$bit)
  let fine$bit = v(f$bit)
end
foreach bit 0 1 2 3 4 5
  let plate_p$bit = v(xdut.xcoarse.plp$bit)
  let plate_n$bit = v(xdut.xcoarse.pln$bit)
end
wrdata hop.txt vd common coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 fine0 fine1 fine2 fine3 fine4 fine5 fine6 plate_p0 plate_n0 plate_p1 plate_n1 plate_p2 plate_n2 plate_p3 plate_n3 plate_p4 plate_n4 plate_p5 plate_n5
.endc
.end
