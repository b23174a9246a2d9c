coarse bank alone, common-mode and differential admittance at codes 60 to 66

* SUPPLY
vsup vdd 0 dc {vdd}

* TANK NODES
* At the running common mode. The common-mode signal is read at twice the carrier, where the
* core's second harmonic meets the bank, and the differential one at the carrier.
.param common=0.385 carrier=2.424e9 code=63
.csparam carrier={carrier}
vtp tp 0 dc {common} ac 0.5
vtn tn 0 dc {common} ac {mode}
.param mode=0.5

* CODE PINS
.func bit(c, k) {floor(c / pow(2, k)) - 2 * floor(c / pow(2, k + 1))}
vc0 c0s 0 {vdd*bit(code, 0)}
vc1 c1s 0 {vdd*bit(code, 1)}
vc2 c2s 0 {vdd*bit(code, 2)}
vc3 c3s 0 {vdd*bit(code, 3)}
vc4 c4s 0 {vdd*bit(code, 4)}
vc5 c5s 0 {vdd*bit(code, 5)}
vc6 c6s 0 {vdd*bit(code, 6)}
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k
rc5 c5s c5 1k
rc6 c6s c6 1k

xcoarse tp tn c0 c1 c2 c3 c4 c5 c6 0 vdd 0 coarse_bank

.save i(vtp) i(vtn)

.control
set num_threads=1
let second = 2*carrier
* made before the first analysis so that they outlive it
let common_ff = vector(1)
let common_ms = vector(1)
let differential_ff = vector(1)
foreach code 60 61 62 63 64 65 66
  alterparam code=$code
  alterparam mode=0.5
  reset
  ac lin 1 $&second $&second
  let admittance = -(i(vtp) + i(vtn))
  let common_ff[0] = 1e15*imag(admittance)/(2*pi*second)
  let common_ms[0] = 1e3*real(admittance)
  alterparam mode=-0.5
  reset
  ac lin 1 $&carrier $&carrier
  let admittance = -(i(vtp) - i(vtn))/2
  let differential_ff[0] = 1e15*imag(admittance)/(2*pi*carrier)
  echo "code $code"
  print common_ff common_ms differential_ff
end
.endc
.end
