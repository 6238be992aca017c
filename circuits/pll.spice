* truquad-clock analog top, logic outside

.subckt pll refp refn ip in qp qn clk_ref clk_fb bb win pfd_en bias_en vco_en
+ c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26
+ f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50
+ f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74
+ f75 f76 f77 f78 f79
+ vcc vdd gnd

* bias
xptat bias_en ib_rx ib_ck ib_fb ib_bb ib_bbc ib_vco ib_buf ib_d1 ib_d2 ib_d3 ib_d4 ib_d5 ib_win ib_winc
+ icp vcm vvar vcc vdd gnd ptat

* oscillator and tank
xosc tp tn c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26
+ f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50
+ f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74
+ f75 f76 f77 f78 f79
+ vctrl vvar ib_vco vco_en vcc vdd gnd oscillator

* divider chain
xbuf tp tn ckp ckn ib_buf vcc gnd vco_buffer
xd1 ckp ckn ip in qp qn d2p d2n ib_d1 vcc gnd div2_iq
xd2 d2p d2n d3p d3n d2mp d2mn ib_d2 vcc gnd div2 nx=4
xd3 d3p d3n d4p d4n d3mp d3mn ib_d3 vcc gnd div2 nx=3
xd4 d4p d4n d5p d5n d4mp d4mn ib_d4 vcc gnd div2 nx=2
xd5 d5p d5n fbp fbn d5mp d5mn ib_d5 vcc gnd div2 nx=2

* reference, sampler, converters
xrx refp refn rp rn ib_rx vcc gnd ref_rx
xbb fbp fbn rp rn bbp bbn ib_bb vcc gnd bbpd
xcref rp rn clk_ref ib_ck vcc vdd gnd cml2cmos
xcfb fbp fbn clk_fb ib_fb vcc vdd gnd cml2cmos
xcbb bbp bbn bb ib_bbc vcc vdd gnd cml2cmos

* phase window for lol
* D5's master latch leads fbp by a quarter of a feedback period, so sampled on the reference
* edge it reads high within about 0.8 ns of the feedback edge and low beyond.
xwin d5mp d5mn rp rn winp winn ib_win vcc gnd bbpd
xcwin winp winn win ib_winc vcc vdd gnd cml2cmos

* proportional path
xpfd clk_ref clk_fb pfd_en up dn vdd gnd pfd
xcp up dn vctrl vcm icp vdd gnd cp

* routing between blocks, 5 fF a net
cw_ckp ckp gnd 5f
cw_ckn ckn gnd 5f
cw_d2p d2p gnd 5f
cw_d2n d2n gnd 5f
cw_d3p d3p gnd 5f
cw_d3n d3n gnd 5f
cw_d4p d4p gnd 5f
cw_d4n d4n gnd 5f
cw_d5p d5p gnd 5f
cw_d5n d5n gnd 5f
cw_fbp fbp gnd 5f
cw_fbn fbn gnd 5f
cw_d5mp d5mp gnd 5f
cw_d5mn d5mn gnd 5f
cw_rp rp gnd 5f
cw_rn rn gnd 5f
cw_bbp bbp gnd 5f
cw_bbn bbn gnd 5f
cw_winp winp gnd 5f
cw_winn winn gnd 5f
cw_clk_ref clk_ref gnd 5f
cw_clk_fb clk_fb gnd 5f
cw_bb bb gnd 5f
cw_win win gnd 5f
cw_up up gnd 5f
cw_dn dn gnd 5f
cw_vctrl vctrl gnd 5f
.ends
