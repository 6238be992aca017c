Frequency of the behavioural oscillator under each integration method

* The oscillator model alone, set to 10 GHz without pre-warp, at the maximum steps of the
* settling run (10 ps) and the model benches (10 and 20 ps). Run from a folder whose start-up
* file loads build/model/osc.osdi; it prints the frequency for each method and step.

vc vctrl 0 0.6
vf nfine 0 40
vk ncoarse 0 64
nosc vctrl nfine ncoarse fb fbp fbn fbq oscmodel
.model oscmodel osc fpre=10e9 kvp=5e8 kfine=-1.25e6 kcoarse=-18e6 vpre=0.6 npre=40 cpre=64
+ vhigh=1.2 vtop=2.5 vswing=0.4 phase0=0 tstart=1n tfine=0.1p twin=0
rfb fb 0 1meg
rfbp fbp 0 1meg
rfbn fbn 0 1meg

.control
set numdgt=9
foreach method trap gear
  option method=$method
  foreach step 10p 20p
    tran 1p 300n 0 $step
    meas tran first when v(fb)=0.6 rise=5
    meas tran last when v(fb)=0.6 rise=85
    let frequency = 80 * 32 / (last - first)
    echo "$method $step: frequency = $&frequency"
    destroy all
  end
end
quit
.endc
.end
