Behavioural oscillator alone under the settling run's integration and maximum step

* warp.spice gives .param fpre, tstep and warp. The run prints the frequency with that pre-warp.
.include warp.spice
.options method=gear reltol=1e-4

vc vctrl 0 0.6
vf nfine 0 40
vk ncoarse 0 64
nosc vctrl nfine ncoarse fb fbp fbn fbq oscmodel
.model oscmodel osc_phase fpre={fpre} kvp=5e8 kfine=-1.25e6 kcoarse=-18e6 vpre=0.6 npre=40 cpre=64
+ warp={warp} vhigh=1.2 vtop=2.5 vswing=0.4 phase0=0 tstart=1n tfine=2p
rfb fb 0 1meg
rfbp fbp 0 1meg
rfbn fbn 0 1meg

.tran 1p 300n 0 {tstep}
.meas tran first when v(fb)=0.6 rise=5
.meas tran last when v(fb)=0.6 rise=85
.meas tran fosc param='80 * 32 / (last - first)'
.end
