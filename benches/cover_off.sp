* haltank coverage, every capacitor switched out
.param amp=4 coarse=0 fine=0 en_at=-1
.include benches/osc_start.sp

.control

* COARSE PLATE PEAK
* With every bit off, each switch sees its plates' peak from drain to gate (vss), against the
* 1.5 V rating of the lv devices.
let peak = 0
foreach bit 0 1 2 3 4 5 6
  let high = vecmax(v(xdut.xcoarse.plp$bit))
  let peak = (peak gt high) * peak + (peak le high) * high
  let high = vecmax(v(xdut.xcoarse.pln$bit))
  let peak = (peak gt high) * peak + (peak le high) * high
end
echo "plate_peak_v = $&peak"
.endc
.end
