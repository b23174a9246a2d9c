coarse steps against the fine full scale, banks alone

.include cells/fine_bank.sp
.csparam vddc={vdd}

* SUPPLY
vsup vdd 0 dc {vdd}

* TANK NODES
* Each bank has its own pair, held at the core's DC level with a differential test signal.
vcp cp 0 dc 0.6 ac 0.5
vcn cn 0 dc 0.6 ac -0.5
vfp fp 0 dc 0.6 ac 0.5
vfn fn 0 dc 0.6 ac -0.5

* CODE PINS
* Logic levels through the output resistance of the code register.
vc0 c0s 0 dc 0
vc1 c1s 0 dc 0
vc2 c2s 0 dc 0
vc3 c3s 0 dc 0
vc4 c4s 0 dc 0
vc5 c5s 0 dc 0
vc6 c6s 0 dc 0
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rc5 c5s c5 1k
rc6 c6s c6 1k
vf f0s 0 dc 0
rf0 f0s f0 1k
rf1 f0s f1 1k
rf2 f0s f2 1k
rf3 f0s f3 1k
rf4 f0s f4 1k
rf5 f0s f5 1k
rf6 f0s f6 1k

xcoarse cp cn c0 c1 c2 c3 c4 c5 c6 0 vdd 0 coarse_bank
xfine fp fn f0 f1 f2 f3 f4 f5 f6 0 vdd 0 fine_bank

* The decoder's gate chain never converges by plain Newton from zero, so every operating
* point goes straight to gmin stepping.
.option noopiter

.save vcp#branch vcn#branch vfp#branch vfn#branch xfine.bp

.control
set num_threads=1
let omega = 2*pi*2.4e9

* TANK BUDGET
* Typical tank at codes 0,0 and 127,127 and 64,64, until the oscillator benches give each
* end's capacitance at the corner. Frequency includes the inductor's pull.
let inductance = 6e-9
let resistance = 9.05
let tank = vector(3)
let tank[0] = 0.585e-12
let tank[1] = 0.719e-12
let tank[2] = 0.851e-12

* COARSE SWEEP
let coarse = vector(128)*0
let fine = vector(2)*0
let divider = vector(2)*0
let code = 0
while code < 128
  let bit = 0
  while bit < 7
    let level = vddc*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
    alter vc$&bit dc=$&level
    let bit = bit + 1
  end
  ac lin 1 2.4e9 2.4e9
  let coarse[code] = -imag(vcp#branch - vcn#branch)/2/omega
  if code = 0
    let fine[0] = -imag(vfp#branch - vfn#branch)/2/omega
    let divider[0] = mag(v(xfine.bp))/0.5
  end
  destroy
  let code = code + 1
end

* FINE FULL SCALE
alter vf dc=$&vddc
ac lin 1 2.4e9 2.4e9
let fine[1] = -imag(vfp#branch - vfn#branch)/2/omega
destroy

let steps = vector(127)
let k = 0
while k < 127
  let steps[k] = coarse[k + 1] - coarse[k]
  let k = k + 1
end
let fullscale = fine[1] - fine[0]
let largest = vecmax(steps)

* steps in Hz at each end of the tank
let coff = tank[0]
let cmid = tank[1]
let con = tank[2]
let rl2 = (resistance/inductance)^2
let f_off = sqrt(1/(inductance*coff) - rl2)/(2*pi)
let f_off_coarse = f_off - sqrt(1/(inductance*(coff + steps[0])) - rl2)/(2*pi)
let f_off_largest = f_off - sqrt(1/(inductance*(coff + largest)) - rl2)/(2*pi)
let f_off_fine = f_off - sqrt(1/(inductance*(coff + fullscale)) - rl2)/(2*pi)
let f_mid = sqrt(1/(inductance*cmid) - rl2)/(2*pi)
let f_mid_coarse = f_mid - sqrt(1/(inductance*(cmid + steps[63])) - rl2)/(2*pi)
let f_on = sqrt(1/(inductance*con) - rl2)/(2*pi)
let f_on_coarse = sqrt(1/(inductance*(con - steps[126])) - rl2)/(2*pi) - f_on
let f_on_largest = sqrt(1/(inductance*(con - largest)) - rl2)/(2*pi) - f_on
let f_on_fine = sqrt(1/(inductance*(con - fullscale)) - rl2)/(2*pi) - f_on
let ratio_off = f_off_fine/f_off_largest
let ratio_on = f_on_fine/f_on_largest
let ratio = ratio_off
if ratio_on < ratio_off
  let ratio = ratio_on
end

* BANK NODE
* Everything on one bank node (shunt MIM, array and its wiring) from the divider ratio and the
* series capacitance per side, with all units off.
let bank_node = 2*fine[0]/divider[0]
let divider_k = divider[0]

let coarse_off_ff = coarse[0]*1e15
let coarse_on_ff = coarse[127]*1e15
let fine_off_ff = fine[0]*1e15
let fine_on_ff = fine[1]*1e15
let step_largest_ff = largest*1e15
let step_low_ff = steps[0]*1e15
let step_high_ff = steps[126]*1e15
let step_smallest_ff = vecmin(steps)*1e15
let fine_full_scale_ff = fullscale*1e15
let step_off_mhz = f_off_coarse/1e6
let step_mid_mhz = f_mid_coarse/1e6
let step_on_mhz = f_on_coarse/1e6
let fine_off_mhz = f_off_fine/1e6
let fine_on_mhz = f_on_fine/1e6
let bank_node_ff = bank_node*1e15
echo "divider_k_off = $&divider_k"
echo "bank_node_ff = $&bank_node_ff"
echo "coarse_off_ff = $&coarse_off_ff"
echo "coarse_on_ff = $&coarse_on_ff"
echo "fine_off_ff = $&fine_off_ff"
echo "fine_on_ff = $&fine_on_ff"
echo "coarse_step_largest_ff = $&step_largest_ff"
echo "coarse_step_smallest_ff = $&step_smallest_ff"
echo "coarse_step_low_ff = $&step_low_ff"
echo "coarse_step_high_ff = $&step_high_ff"
echo "coarse_step_off_mhz = $&step_off_mhz"
echo "coarse_step_mid_mhz = $&step_mid_mhz"
echo "coarse_step_on_mhz = $&step_on_mhz"
echo "fine_full_scale_ff = $&fine_full_scale_ff"
echo "fine_full_scale_off_mhz = $&fine_off_mhz"
echo "fine_full_scale_on_mhz = $&fine_on_mhz"
echo "ratio_off = $&ratio_off"
echo "ratio_on = $&ratio_on"
echo "ratio = $&ratio"
.endc
.end
