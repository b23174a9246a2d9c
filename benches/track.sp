* haltank track step, fine 0 and 127 at coarse 64
.param amp=4 coarse=64 fine=0 en_at=-1
.include benches/osc_start.sp
.param runs=2 fine_second=127
.end
