* haltank whole circuit at coarse 64 and fine 64 into the LO driver copies
.param amp=4 coarse=64 fine=64 en_at=-1
.include benches/osc_start.sp
.save v(lo_p) v(lo_n) v(vdd_src) i(vsupply) v(iref)
.save v(xdut.xfine.bp) v(xdut.xfine.bn) v(vdd) v(xdut.xtail.d0) @n.xdut.xtail.xf0.nsg13_lv_pmos[vdss]

.control

* RUNNING
* The oscillator's run in osc_start.sp is the current plot.
meas tran supply_a avg i(vsupply) from=$&read_from to=$&run_stop
meas tran lo_p_high max v(lo_p) from=$&read_from to=$&run_stop
meas tran lo_p_low min v(lo_p) from=$&read_from to=$&run_stop
meas tran lo_n_high max v(lo_n) from=$&read_from to=$&run_stop
meas tran lo_n_low min v(lo_n) from=$&read_from to=$&run_stop
meas tran supply_v avg v(vdd_src) from=$&read_from to=$&run_stop
let power = -supply_a * supply_v * 1e3
let swing_p = lo_p_high - lo_p_low
let swing_n = lo_n_high - lo_n_low
let swing = 100 * ((swing_p lt swing_n) * swing_p + (swing_p ge swing_n) * swing_n) / supply_v
meas tran gate_p max v(xdut.xfine.bp) from=$&read_from to=$&run_stop
meas tran gate_n max v(xdut.xfine.bn) from=$&read_from to=$&run_stop
let gate = (gate_p gt gate_n) * gate_p + (gate_p le gate_n) * gate_n
echo "unit_gate_peak_v = $&gate"
echo "power_mw = $&power"
echo "out_swing_pct = $&swing"

* TAIL HEADROOM
* V_SD of a fixed tail unit over its own V_DS,sat, at the operating point
op
let margin = 1000 * (v(vdd) - v(xdut.xtail.d0) - @n.xdut.xtail.xf0.nsg13_lv_pmos[vdss])
echo "tail_margin_mv = $&margin"

* REFERENCE PIN
* The iref pin's level at 50 uA, which the receiver's current sink must allow
let pin = v(iref)
echo "iref_pin_v = $&pin"

* STANDBY
* The supply current with en low and pd low is a DC figure, so it comes from the operating point.
alterparam en_at = 1
reset
op
let idle = -i(vsupply) * 1e6
echo "standby_ua = $&idle"
.endc
.end
