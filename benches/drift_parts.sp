haltank tank capacitance by block at 2.4 GHz, 0 and 70 C

.include cells/fine_bank.sp
.include benches/lo_load.sp

* SUPPLY AND BIAS
vsupply vdd 0 dc {vdd}
vdriver vdd_drv 0 dc {vdd_drv}
iref iref 0 dc 50u
ven en 0 dc {vdd}
vlow low 0 dc 0

* TANK NODES
* Every block has its own pair of tank nodes, driven differentially from one shared node.
* Only the core conducts DC from the tank, so the shared node settles at the core's own
* common-mode level and every other block sees it too.
vcore_p tp_core tank dc 0 ac 0.5
vcore_n tn_core tank dc 0 ac -0.5
voff_p tp_off tank dc 0 ac 0.5
voff_n tn_off tank dc 0 ac -0.5
vmid_p tp_mid tank dc 0 ac 0.5
vmid_n tn_mid tank dc 0 ac -0.5
von_p tp_on tank dc 0 ac 0.5
von_n tn_on tank dc 0 ac -0.5
vfine0_p tp_fine0 tank dc 0 ac 0.5
vfine0_n tn_fine0 tank dc 0 ac -0.5
vfine64_p tp_fine64 tank dc 0 ac 0.5
vfine64_n tn_fine64 tank dc 0 ac -0.5
vfine127_p tp_fine127 tank dc 0 ac 0.5
vfine127_n tn_fine127 tank dc 0 ac -0.5
vbuffer_p tp_buffer tank dc 0 ac 0.5
vbuffer_n tn_buffer tank dc 0 ac -0.5
vpadding_p tp_padding tank dc 0 ac 0.5
vpadding_n tn_padding tank dc 0 ac -0.5
vwinding_p tp_winding tank dc 0 ac 0.5
vwinding_n tn_winding tank dc 0 ac -0.5

* CORE AND TAIL
* the default amplitude code 4
xcore tp_core tn_core tail vdd 0 pbias core
xtail vdd 0 0 en iref low low vdd tail pbias run tail

* COARSE BANK
* codes 0, 64 and 127
xoff tp_off tn_off low low low low low low low 0 vdd 0 coarse_bank
xmid tp_mid tn_mid low low low low low low vdd 0 vdd 0 coarse_bank
xon tp_on tn_on vdd vdd vdd vdd vdd vdd vdd 0 vdd 0 coarse_bank

* FINE BANK
* codes 0, 64 and 127
xfine0 tp_fine0 tn_fine0 low low low low low low low 0 vdd 0 fine_bank
xfine64 tp_fine64 tn_fine64 low low low low low low vdd 0 vdd 0 fine_bank
xfine127 tp_fine127 tn_fine127 vdd vdd vdd vdd vdd vdd vdd 0 vdd 0 fine_bank

* BUFFERS AND LO DRIVER COPIES
xbuffer_p tp_buffer lo_p en vdd 0 buffer
xbuffer_n tn_buffer lo_n en vdd 0 buffer
xload_p lo_p vdd_drv 0 lo_load
xload_n lo_n vdd_drv 0 lo_load

* PADDING AND WINDING
xpadding tp_padding tn_padding cap_cmim w=13.8u l=13.8u
xwinding tp_winding tn_winding winding

.subckt winding tp tn
* The inductor's winding capacitance alone, with its loss and inductance taken out.
c1 tp tn 20f
.ends winding

* The decoder's gate chain never converges by plain Newton from zero, so every operating
* point goes straight to gmin stepping.
.option noopiter

.save vcore_p#branch vcore_n#branch voff_p#branch voff_n#branch vmid_p#branch vmid_n#branch
+ von_p#branch von_n#branch vfine0_p#branch vfine0_n#branch vfine64_p#branch vfine64_n#branch
+ vfine127_p#branch vfine127_n#branch vbuffer_p#branch vbuffer_n#branch vpadding_p#branch
+ vpadding_n#branch vwinding_p#branch vwinding_n#branch
+ v(tank) v(xoff.plp0) v(xfine64.bp) v(xcore.gp1)

.control
set num_threads=1
let omega = 2*pi*2.4e9
let inductance = 6e-9
let resistance = 9.05
let tc1 = 3.9e-3
let span = 70

* Shares are kept ten a run, 0 C first. The vectors are made before the first analysis,
* so destroying each run's plot keeps them.
let shares = vector(20)*0
let level = vector(2)*0
let plate = vector(2)*0
let fine_node = vector(2)*0
let gate = vector(2)*0

* TWO TEMPERATURES
let run = 0
foreach temperature 0 70
  option temp=$temperature
  op
  let level[run] = v(tank)
  let plate[run] = v(xoff.plp0)
  let fine_node[run] = v(xfine64.bp)
  let gate[run] = v(xcore.gp1)
  destroy

  ac lin 1 2.4e9 2.4e9
  let shares[10*run + 0] = -imag(vcore_p#branch - vcore_n#branch)/2/omega
  let shares[10*run + 1] = -imag(voff_p#branch - voff_n#branch)/2/omega
  let shares[10*run + 2] = -imag(vmid_p#branch - vmid_n#branch)/2/omega
  let shares[10*run + 3] = -imag(von_p#branch - von_n#branch)/2/omega
  let shares[10*run + 4] = -imag(vfine0_p#branch - vfine0_n#branch)/2/omega
  let shares[10*run + 5] = -imag(vfine64_p#branch - vfine64_n#branch)/2/omega
  let shares[10*run + 6] = -imag(vfine127_p#branch - vfine127_n#branch)/2/omega
  let shares[10*run + 7] = -imag(vbuffer_p#branch - vbuffer_n#branch)/2/omega
  let shares[10*run + 8] = -imag(vpadding_p#branch - vpadding_n#branch)/2/omega
  let shares[10*run + 9] = -imag(vwinding_p#branch - vwinding_n#branch)/2/omega
  destroy
  let run = run + 1
end

* PPM/C AT 64,64
* The tank at 64,64 is core, coarse 64, fine 64, buffers, padding and winding. A block's
* change moves the frequency by -dC/2C, and the inductor's loss adds its own term.
let tank_cold = shares[0] + shares[2] + shares[5] + shares[7] + shares[8] + shares[9]
let tank_hot = shares[10] + shares[12] + shares[15] + shares[17] + shares[18] + shares[19]
let tank_mean = (tank_cold + tank_hot)/2
let rl_cold = (resistance*(1 + tc1*(0 - 27))/inductance)^2
let rl_hot = (resistance*(1 + tc1*(70 - 27))/inductance)^2
let f_cold = sqrt(1/(inductance*tank_cold) - rl_cold)/(2*pi)
let f_hot = sqrt(1/(inductance*tank_hot) - rl_hot)/(2*pi)
let f_loss_cold = sqrt(1/(inductance*tank_mean) - rl_cold)/(2*pi)
let f_loss_hot = sqrt(1/(inductance*tank_mean) - rl_hot)/(2*pi)
let loss_ppm = (f_loss_hot - f_loss_cold)/f_loss_cold/span*1e6
let total_ppm = (f_hot - f_cold)/f_cold/span*1e6
let tank_cold_ff = tank_cold*1e15
let tank_hot_ff = tank_hot*1e15
let f_cold_ghz = f_cold/1e9
let f_hot_ghz = f_hot/1e9

* REPORT
* four figures a block: 0 C, 70 C, change in fF, and ppm/C of frequency at 64,64
let k = 0
foreach block core coarse0 coarse64 coarse127 fine0 fine64 fine127 buffers padding winding
  let value = shares[k]*1e15
  echo "{$block}_0c_ff = $&value"
  let value = shares[10 + k]*1e15
  echo "{$block}_70c_ff = $&value"
  let value = (shares[10 + k] - shares[k])*1e15
  echo "{$block}_change_ff = $&value"
  let value = -(shares[10 + k] - shares[k])/(2*tank_mean)/span*1e6
  echo "{$block}_ppm_per_c = $&value"
  let k = k + 1
end
echo "inductor_loss_ppm_per_c = $&loss_ppm"
echo "tank_0c_ff = $&tank_cold_ff"
echo "tank_70c_ff = $&tank_hot_ff"
echo "f_0c_ghz = $&f_cold_ghz"
echo "f_70c_ghz = $&f_hot_ghz"
echo "small_signal_ppm_per_c = $&total_ppm"

* OPERATING POINT
* tank common mode, an off coarse plate, the fine bank node and a core PMOS gate
let k = 0
foreach temperature 0 70
  let value = level[k]
  echo "tank_common_{$temperature}c_v = $&value"
  let value = plate[k]
  echo "coarse_off_plate_{$temperature}c_v = $&value"
  let value = fine_node[k]
  echo "fine_node_{$temperature}c_v = $&value"
  let value = gate[k]
  echo "core_gate_{$temperature}c_v = $&value"
  let k = k + 1
end
.endc
.end
