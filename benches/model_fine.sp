* model parameters, the fine bank alone at every code

.include cells/fine_bank.sp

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
    alter vf$&bit dc=$&level
    let bit = bit + 1
  end
  ac lin 1 2.4e9 2.4e9
  let admittance = -(vtp#branch - vtn#branch)/2
  let capacitance[code] = imag(admittance)/omega
  let conductance[code] = real(admittance)
  destroy
  let code = code + 1
end
print capacitance conductance > bank_fine.txt
.endc
