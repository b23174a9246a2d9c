* haltank frequency at one pair of codes, for the code sweeps
.param amp=4 coarse=64 fine=64 en_at=-1
.include benches/osc_start.sp
.end
