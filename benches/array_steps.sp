fine array rollover steps, array alone

.csparam vddc={vdd}

* SUPPLY
vsup vdd 0 dc {vdd}

* BANK NODES
* Held at the bias that the fine bank's divider sets, with a differential test signal.
vbp bp 0 dc {0.9*vdd} ac 0.5
vbn bn 0 dc {0.9*vdd} ac -0.5

* CONTROL PINS
* Logic levels through the output resistance of the decoder and the code register.
vt0 t0s 0 dc 0
vt1 t1s 0 dc 0
vt2 t2s 0 dc 0
vt3 t3s 0 dc 0
vt4 t4s 0 dc 0
vt5 t5s 0 dc 0
vt6 t6s 0 dc 0
vt7 t7s 0 dc 0
vt8 t8s 0 dc 0
vt9 t9s 0 dc 0
vt10 t10s 0 dc 0
vt11 t11s 0 dc 0
vt12 t12s 0 dc 0
vt13 t13s 0 dc 0
vt14 t14s 0 dc 0
vb0 b0s 0 dc 0
vb1 b1s 0 dc 0
vb2 b2s 0 dc 0
rt0 t0s t0 1k
rt1 t1s t1 1k
rt2 t2s t2 1k
rt3 t3s t3 1k
rt4 t4s t4 1k
rt5 t5s t5 1k
rt6 t6s t6 1k
rt7 t7s t7 1k
rt8 t8s t8 1k
rt9 t9s t9 1k
rt10 t10s t10 1k
rt11 t11s t11 1k
rt12 t12s t12 1k
rt13 t13s t13 1k
rt14 t14s t14 1k
rb0 b0s b0 1k
rb1 b1s b1 1k
rb2 b2s b2 1k

xdut bp bn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 vdd 0 fine_array

.save vbp#branch vbn#branch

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

let n = 0
while n < 32
  let code = codes[n]
  let segments = floor(code/8)
  let i = 0
  while i < 15
    let level = vddc*(segments gt i)
    alter vt$&i dc=$&level
    let i = i + 1
  end
  let bit = 0
  while bit < 3
    let level = vddc*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
    alter vb$&bit dc=$&level
    let bit = bit + 1
  end
  ac lin 1 2.4e9 2.4e9
  let cdiff[n] = -imag(vbp#branch - vbn#branch)/2/omega
  destroy
  let n = n + 1
end

let lsb = (cdiff[1] - cdiff[0])/127
let steps = vector(15)
let k = 0
while k < 15
  let steps[k] = (cdiff[3 + 2*k] - cdiff[2 + 2*k])/lsb
  let k = k + 1
end
let c0_ff = cdiff[0]*1e15
let c127_ff = cdiff[1]*1e15
let lsb_ff = lsb*1e15
let rollover_min = vecmin(steps)
let rollover_max = vecmax(steps)
echo "c_code0_ff = $&c0_ff"
echo "c_code127_ff = $&c127_ff"
echo "lsb_ff = $&lsb_ff"
echo "rollover_min_lsb = $&rollover_min"
echo "rollover_max_lsb = $&rollover_max"
print steps
.endc
.end
