* truquad-clock PFD edges in lock, for the node voltages that the PFD noise deck holds
.include header.spice
.include cells.spice

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
xptat bias_en ib_rx ib_ck ib_fb ib_bb ib_bbc ib_vco ib_buf ib_d1 ib_d2 ib_d3 ib_d4 ib_d5 ib_win ib_winc
+ icp vcm vvar vcc vdd 0 ptat
rb_rx ib_rx 0 10k
rb_ck ib_ck 0 10k
rb_fb ib_fb 0 10k
rb_bb ib_bb 0 10k
rb_bbc ib_bbc 0 10k
rb_vco ib_vco 0 10k
rb_buf ib_buf 0 10k
rb_d1 ib_d1 0 10k
rb_d2 ib_d2 0 10k
rb_d3 ib_d3 0 10k
rb_d4 ib_d4 0 10k
rb_d5 ib_d5 0 10k
rb_win ib_win 0 10k
rb_winc ib_winc 0 10k

* clocks through standard-cell drivers, fb 20 ps after ref as in lock; en resets the PFD
* until 0.3 ns
vref refs 0 pwl(0 0 1n 0 1.03n {vdd} 2.6n {vdd} 2.63n 0)
vfb fbs 0 pwl(0 0 1.02n 0 1.05n {vdd} 2.62n {vdd} 2.65n 0)
rref refs refr 50
rfb fbs fbr 50
xdref refb refr vdd 0 sg13g2_inv_1
xdref2 ref refb vdd 0 sg13g2_inv_2
xdfb fbb fbr vdd 0 sg13g2_inv_1
xdfb2 fb fbb vdd 0 sg13g2_inv_2
ven_pfd en 0 pwl(0 0 0.3n 0 0.33n {vdd})

* the pump loads up and dn, vctrl held at vcm
xpfd ref fb en up dn vdd 0 pfd
xcp up dn vctrl vcm icp vdd 0 cp
vhold vctrl vcm 0

* KLU takes a third off the run, and the held instants stay the same.
.options method=trap klu
.tran 1p 3n 0 2p

.control
set filetype=ascii
* the PFD's nodes only, which the noise deck pins
save v(ref) v(fb) v(en) v(up) v(dn) v(xpfd.high) v(xpfd.upn) v(xpfd.dnn) v(xpfd.rstb)
+ v(xpfd.both) v(xpfd.stretched) v(xpfd.late) v(xpfd.enb) v(xpfd.xffup.net1) v(xpfd.xffup.net2)
+ v(xpfd.xffup.net3) v(xpfd.xffup.net4) v(xpfd.xffup.net5) v(xpfd.xffup.net6) v(xpfd.xffup.net7)
+ v(xpfd.xffup.net8) v(xpfd.xffup.net9) v(xpfd.xffup.net10) v(xpfd.xffup.net11)
+ v(xpfd.xffup.net12) v(xpfd.xffup.clkneg) v(xpfd.xffup.clkpos) v(xpfd.xffup.db)
+ v(xpfd.xffdn.net1) v(xpfd.xffdn.net2) v(xpfd.xffdn.net3) v(xpfd.xffdn.net4) v(xpfd.xffdn.net5)
+ v(xpfd.xffdn.net6) v(xpfd.xffdn.net7) v(xpfd.xffdn.net8) v(xpfd.xffdn.net9)
+ v(xpfd.xffdn.net10) v(xpfd.xffdn.net11) v(xpfd.xffdn.net12) v(xpfd.xffdn.clkneg)
+ v(xpfd.xffdn.clkpos) v(xpfd.xffdn.db)
run
rusage time
write pfd.raw all
quit
.endc
.end
