* truquad-clock osc bench: oscillator at fixed codes, loaded by its buffer
.include header.spice
.include cells.spice
.include parents.spice
.include codes.spice

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
vvco vco_en 0 {vdd}
xptat bias_en ib_rx ib_ck ib_fb ib_bb ib_bbc ib_vco ib_buf ib_d1 ib_d2 ib_d3 ib_d4 ib_d5 ib_win ib_winc
+ icp vcm vvar vcc vdd 0 ptat
rb_d1 ib_d1 0 10k
rb_rx ib_rx 0 10k
rb_ck ib_ck 0 10k
rb_fb ib_fb 0 10k
rb_bb ib_bb 0 10k
rb_bbc ib_bbc 0 10k
rb_d2 ib_d2 0 10k
rb_d3 ib_d3 0 10k
rb_d4 ib_d4 0 10k
rb_d5 ib_d5 0 10k
rb_win ib_win 0 10k
rb_winc ib_winc 0 10k
xmcp icp icp vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* vctrl at rest
vtune vctrl vcm 0

* oscillator and buffer, 25 fF a side standing in for D1's clock input
xosc tp tn c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76 f77 f78 f79
+ vctrl vvar ib_vco vco_en vcc vdd 0 oscillator
xbuf tp tn ckp ckn ib_buf vcc 0 vco_buffer
cw_ckp ckp 0 25f
cw_ckn ckn 0 25f

btank tank 0 v=v(tp)-v(tn)
.options method=trap

* Start-up kick. Through each run's operating point tp, tn and the pair's bases are held at the
* kick sources, which the runs alter, and from the first time step on they are free. This does
* what .ic lines do without the reset that a new .ic value needs. 1 MS holds the tank within
* 30 nV of its level against the 25 mA that the coil halves draw.
vhold hold 0 0
vkick_p kick_p 0 0
vkick_n kick_n 0 0
vkick_base_p kick_base_p 0 0
vkick_base_n kick_base_n 0 0
bhold_p tp 0 i=v(hold)*1e6*(v(tp)-v(kick_p))*(time>0 ? 0 : 1)
bhold_n tn 0 i=v(hold)*1e6*(v(tn)-v(kick_n))*(time>0 ? 0 : 1)
bhold_base_p xosc.xcore.base_p 0 i=v(hold)*1e6*(v(xosc.xcore.base_p)-v(kick_base_p))*(time>0 ? 0 : 1)
bhold_base_n xosc.xcore.base_n 0 i=v(hold)*1e6*(v(xosc.xcore.base_n)-v(kick_base_n))*(time>0 ? 0 : 1)

* the runs, put in place of this include by the bench
.include control.spice
.end
