.subckt haltank vdd vss pd en iref amp0 amp1 amp2
+ coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6
+ fine0 fine1 fine2 fine3 fine4 fine5 fine6 tp tn lo_p lo_n

* TANK
* The inductor is placed outside the IP, on tp and tn.
xpadding tp tn cap_cmim w=13.8u l=13.8u    ; 288 fF, splits the coverage margin between all on and all off
xcoarse tp tn coarse0 coarse1 coarse2 coarse3 coarse4 coarse5 coarse6 pd vdd vss coarse_bank
xfine tp tn fine0 fine1 fine2 fine3 fine4 fine5 fine6 pd vdd vss fine_bank

* NEGATIVE GM AND BIAS
xcore tp tn tail vdd vss pbias core
xtail vdd vss pd en iref amp0 amp1 amp2 tail pbias run tail

* OUTPUT BUFFERS
* run is en gated by pd, from the tail's mode logic.
xbuffer_p tp lo_p run vdd vss buffer
xbuffer_n tn lo_n run vdd vss buffer
.ends haltank
