* haltank sleep current with the reference stopped, every code and amp pin low and then high
.include cells/haltank.sp
.include cells/fine_bank.sp
.include benches/lo_load.sp
.include benches/osc_pins.sp

* SLEEP ENTRY
* The IP starts awake and running at its operating point with en high. At 1 ns pd rises and
* the reference source steps to zero, keeping its 1 Mohm. The current is read over the last
* 200 ns of the run, because an operating point taken in sleep can fall back to a transient
* one and leave nodes where no run would put them.
.param amp=0 coarse=0 fine=0 en_at=-1
.param pd_to=1 pd_at=1n ref_to=0 ref_at=1n
.param sleep_stop=2u read_for=200n
.csparam sleep_stop={sleep_stop} read_for={read_for}

.save i(vsupply) v(iref)

.control
set num_threads=1
let supply = vector(2)
let reference = vector(2)
let level = 0
let read_from = sleep_stop - read_for

* PIN LEVELS
* First every code and amp pin low, then every one high; en is high in both.
while level < 2
  if level = 1
    alterparam amp = 7
    alterparam coarse = 127
    alterparam fine = 127
  end
  reset
  tran 1n $&sleep_stop
  meas tran current avg i(vsupply) from=$&read_from to=$&sleep_stop
  meas tran pin avg v(iref) from=$&read_from to=$&sleep_stop
  let supply[level] = -current * 1e6
  let reference[level] = pin / 1e6 * 1e9
  let level = level + 1
  destroy
end

* FIGURES
* iref in nA out of the pin into the bench's 1 Mohm, with the source at zero
let low = supply[0]
let high = supply[1]
let worst = (low gt high) * low + (low le high) * high
let pin_low = reference[0]
let pin_high = reference[1]
echo "supply_pins_low_ua = $&low"
echo "supply_pins_high_ua = $&high"
echo "supply_ua = $&worst"
echo "iref_pins_low_na = $&pin_low"
echo "iref_pins_high_na = $&pin_high"
rusage time
.endc
.end
