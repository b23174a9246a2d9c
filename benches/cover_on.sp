* haltank coverage, every capacitor switched in
.param amp=4 coarse=127 fine=127 en_at=-1
.include benches/osc_start.sp
.end
