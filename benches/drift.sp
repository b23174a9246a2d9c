* haltank drift at fixed codes, coarse 64 and fine 64, 0 and 70 C
.param amp=4 coarse=64 fine=64 en_at=-1
.include benches/osc_start.sp
.param runs=2 temp_first=0 temp_second=70
.end
