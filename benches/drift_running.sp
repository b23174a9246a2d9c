haltank tank capacitance by block in the running oscillator, 0 and 70 C, coarse 64 and fine 64
.param amp=4 coarse=64 fine=64 en_at=-1

.include cells/fine_bank.sp
.include benches/lo_load.sp
.include benches/osc_pins.sp

* PROBED TOP LEVEL
* The same wiring as cells/haltank.sp, with a 0 V ammeter in each block's tank pins and in
* the tank pins themselves, which carry the inductor's current. The ammeters are part of
* this testbench only. tools/osc_post.py takes the fundamental of each block's current over
* the differential tank voltage.
.subckt haltank vdd vss pd en iref amp0 amp1 amp2
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 tp_pin tn_pin lo_p lo_n

vinductor_p tp tp_pin 0
vinductor_n tn tn_pin 0
vpadding_p tp tp_padding 0
vpadding_n tn tn_padding 0
vcoarse_p tp tp_coarse 0
vcoarse_n tn tn_coarse 0
vfine_p tp tp_fine 0
vfine_n tn tn_fine 0
vcore_p tp tp_core 0
vcore_n tn tn_core 0
vbuffer_p tp tp_buffer 0
vbuffer_n tn tn_buffer 0

xpadding tp_padding tn_padding cap_cmim w=13.8u l=13.8u
xcoarse tp_coarse tn_coarse coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 pd vdd vss coarse_bank
xfine tp_fine tn_fine fine0 fine1 fine2 fine3 fine4 fine5 fine6 pd vdd vss fine_bank
xcore tp_core tn_core tail vdd vss pbias core
xtail vdd vss pd en iref amp0 amp1 amp2 tail pbias run tail
xbuffer_p tp_buffer lo_p run vdd vss buffer
xbuffer_n tn_buffer lo_n run vdd vss buffer
.ends haltank

* START
* As the oscillator benches: a 0.2 V differential offset from the operating point.
.param kick=0
.ic v(xdut.tp)={kick + 0.1} v(xdut.tn)={kick - 0.1}

.save v(xdut.tp) v(xdut.tn) v(xdut.tail) v(xdut.pbias) v(xdut.xcore.gp1)
+ v(xdut.xcoarse.plp0) v(xdut.xcoarse.plp6) v(xdut.xfine.bp) v(xdut.xbuffer_p.bias)
+ v.xdut.vinductor_p#branch v.xdut.vinductor_n#branch v.xdut.vpadding_p#branch v.xdut.vpadding_n#branch
+ v.xdut.vcoarse_p#branch v.xdut.vcoarse_n#branch v.xdut.vfine_p#branch v.xdut.vfine_n#branch
+ v.xdut.vcore_p#branch v.xdut.vcore_n#branch v.xdut.vbuffer_p#branch v.xdut.vbuffer_n#branch

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU cannot add the matrix entries that the .ic lines on the probed tank nodes need
option sparse
op
let common = v(xdut.tp)
alterparam kick = $&common
reset

* option temp is set after the reset, which would restore the corner's temperature
foreach temperature 0 70
  option temp=$temperature
  option sparse
  tran 1p 9n 3n $&step_limit
  let vd = v(xdut.tp) - v(xdut.tn)
  let vcm = (v(xdut.tp) + v(xdut.tn))/2
  let tail = v(xdut.tail)
  let gate = v(xdut.xcore.gp1)
  let plate_off = v(xdut.xcoarse.plp0)
  let plate_on = v(xdut.xcoarse.plp6)
  let fine_node = v(xdut.xfine.bp)
  let buffer_bias = v(xdut.xbuffer_p.bias)
  let inductor_p = v.xdut.vinductor_p#branch
  let inductor_n = v.xdut.vinductor_n#branch
  let padding_p = v.xdut.vpadding_p#branch
  let padding_n = v.xdut.vpadding_n#branch
  let coarse_p = v.xdut.vcoarse_p#branch
  let coarse_n = v.xdut.vcoarse_n#branch
  let fine_p = v.xdut.vfine_p#branch
  let fine_n = v.xdut.vfine_n#branch
  let core_p = v.xdut.vcore_p#branch
  let core_n = v.xdut.vcore_n#branch
  let buffers_p = v.xdut.vbuffer_p#branch
  let buffers_n = v.xdut.vbuffer_n#branch
  wrdata parts_{$temperature}.txt vd vcm tail gate plate_off plate_on fine_node buffer_bias
  + inductor_p inductor_n padding_p padding_n coarse_p coarse_n fine_p fine_n core_p core_n
  + buffers_p buffers_n
end
rusage time
.endc
.end
