Settling run's oscillator alone, released at a breakpoint under gear at a 50 ps step

* params.spice gives vctrl and tstart
.include params.spice
.options method=gear reltol=1e-3

vc vctrl 0 {vctrl}
vf nfine 0 40
vk ncoarse 0 64
nosc vctrl nfine ncoarse fb fbp fbn fbq oscmodel
.model oscmodel osc_phase fpre=10e9 kvp=5e8 kfine=-1.25e6 kcoarse=-18e6 vpre=0.6 npre=40 cpre=64
+ vhigh=1.2 vtop=2.5 vswing=0.4 phase0=4.71238898038469 tstart={tstart} tfine=2p
vrelease release 0 pwl(0 0 {tstart} 0 {tstart + 1n} 0)
rfb fb 0 1meg
rfbp fbp 0 1meg
rfbn fbn 0 1meg

.tran 1p 30n 0 50p
.control
run
meas tran first when v(fb)=0.6 rise=1
meas tran ninth when v(fb)=0.6 rise=9
set numdgt=12
print first ninth
quit
.endc
.end
