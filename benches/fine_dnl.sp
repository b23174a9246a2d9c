fine bank rollover steps at the tank, one mismatch sample

.include cells/fine_bank.sp
.csparam vddc={vdd}

* SUPPLY
vsup vdd 0 dc {vdd}

* TANK NODES
* Held at the core's DC level with a differential test signal. The tank's other loads sit in
* parallel with these sources and do not change the bank's admittance.
vtp tp 0 dc 0.6 ac 0.5
vtn tn 0 dc 0.6 ac -0.5

* CODE PINS
* Logic levels through the output resistance of the code register.
vf0 f0s 0 dc 0
vf1 f1s 0 dc 0
vf2 f2s 0 dc 0
vf3 f3s 0 dc 0
vf4 f4s 0 dc 0
vf5 f5s 0 dc 0
vf6 f6s 0 dc 0
rf0 f0s f0 1k
rf1 f1s f1 1k
rf2 f2s f2 1k
rf3 f3s f3 1k
rf4 f4s f4 1k
rf5 f5s f5 1k
rf6 f6s f6 1k

xdut tp tn f0 f1 f2 f3 f4 f5 f6 0 vdd 0 fine_bank

* The decoder's gate chain never converges by plain Newton from zero, so every operating
* point goes straight to gmin stepping.
.option noopiter

.save vtp#branch vtn#branch xdut.bp

.control
set num_threads=1
let omega = 2*pi*2.4e9

* codes 0, 127 and both sides of the 15 rollovers
let codes = vector(32)
let codes[0] = 0
let codes[1] = 127
let k = 0
while k < 15
  let codes[2 + 2*k] = 8*k + 7
  let codes[3 + 2*k] = 8*k + 8
  let k = k + 1
end
let cdiff = vector(32)*0
let ratio = vector(2)*0
let bias = vector(2)*0

* bank bias with all units off
op
let bias[0] = v(xdut.bp)
destroy

let n = 0
while n < 32
  let code = codes[n]
  let bit = 0
  while bit < 7
    let level = vddc*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
    alter vf$&bit dc=$&level
    let bit = bit + 1
  end
  ac lin 1 2.4e9 2.4e9
  let cdiff[n] = -imag(vtp#branch - vtn#branch)/2/omega
  if n < 2
    let ratio[n] = 2*mag(v(xdut.bp))
  end
  destroy
  let n = n + 1
end

let fullscale = cdiff[1] - cdiff[0]
let lsb = fullscale/127
let steps = vector(15)
let k = 0
while k < 15
  let steps[k] = (cdiff[3 + 2*k] - cdiff[2 + 2*k])/lsb
  let k = k + 1
end
let c0_ff = cdiff[0]*1e15
let fullscale_ff = fullscale*1e15
let lsb_ff = lsb*1e15
let rollover_min = vecmin(steps)
let rollover_max = vecmax(steps)
echo "c_off_ff = $&c0_ff"
echo "full_scale_ff = $&fullscale_ff"
echo "lsb_ff = $&lsb_ff"
let k_off = ratio[0]
let k_on = ratio[1]
echo "divider_k_off = $&k_off"
echo "divider_k_on = $&k_on"
let vbias = bias[0]
echo "bank_bias_v = $&vbias"
echo "rollover_min_lsb = $&rollover_min"
echo "rollover_max_lsb = $&rollover_max"
print steps
.endc
.end
