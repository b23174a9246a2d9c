* model parameters, the coarse bank alone at every code

.csparam vddc={vdd}

* SUPPLY
vsup vdd 0 dc {vdd}

* TANK NODES
* Held at the core's common-mode level (tank_dc, from tools/model.py) with a
* differential test signal at 2.4 GHz.
vtp tp 0 dc {tank_dc} ac 0.5
vtn tn 0 dc {tank_dc} ac -0.5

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

xdut tp tn c0 c1 c2 c3 c4 c5 c6 0 vdd 0 coarse_bank

.save vtp#branch vtn#branch

.control
set num_threads=1
let omega = 2*pi*2.4e9
let capacitance = vector(128)
let conductance = vector(128)
let code = 0
while code < 128
  let bit = 0
  while bit < 7
    let level = vddc*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
    alter vc$&bit dc=$&level
    let bit = bit + 1
  end
  ac lin 1 2.4e9 2.4e9
  let admittance = -(vtp#branch - vtn#branch)/2
  let capacitance[code] = imag(admittance)/omega
  let conductance[code] = real(admittance)
  destroy
  let code = code + 1
end
print capacitance conductance > bank_coarse.txt
.endc
