* haltank frequency at one pair of codes, for the code sweeps
.param amp=4 coarse=64 fine=64 en_at=-1
.include benches/osc_start.sp
* The sweeps draw curves that no row reads, so they take the early window at half the cost.
.param read_from=2n run_stop=7n
.end
