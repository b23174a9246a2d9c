* haltank coverage, every capacitor switched out
.param amp=4 coarse=0 fine=0 en_at=-1
.include benches/osc_start.sp
.end
