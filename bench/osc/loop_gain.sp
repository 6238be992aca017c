* truquad-clock osc bench: small-signal loop gain of the core at its operating point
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
rb_rx ib_rx 0 10k
rb_ck ib_ck 0 10k
rb_fb ib_fb 0 10k
rb_bb ib_bb 0 10k
rb_bbc ib_bbc 0 10k
rb_d3 ib_d3 0 10k
rb_d4 ib_d4 0 10k
rb_d5 ib_d5 0 10k
rb_win ib_win 0 10k
rb_winc ib_winc 0 10k
xmcp icp icp vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* vctrl at rest
vtune vctrl vcm 0

* The same tank with its core running and with its core off. The second copy's mirrors take
* other ptat outputs. An AC current into tp gives each tank's differential admittance.
xosc_on tp_on tn_on c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76 f77 f78 f79
+ vctrl vvar ib_vco vco_en vcc vdd 0 oscillator
xbuf_on tp_on tn_on ckp_on ckn_on ib_buf vcc 0 vco_buffer
cw_ckp_on ckp_on 0 25f
cw_ckn_on ckn_on 0 25f
iinj_on tn_on tp_on dc 0 ac 1

xosc_off tp_off tn_off c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76 f77 f78 f79
+ vctrl vvar ib_d1 0 vcc vdd 0 oscillator
xbuf_off tp_off tn_off ckp_off ckn_off ib_d2 vcc 0 vco_buffer
cw_ckp_off ckp_off 0 25f
cw_ckn_off ckn_off 0 25f
iinj_off tn_off tp_off dc 0 ac 1

* The loop gain is the core's negative conductance over the tank's own loss, both taken at
* the resonance of the tank with its core off.
.control
* straight to gmin stepping, as in the transient runs, since plain Newton runs out at itl1
option itl1 = 100 noopiter
ac lin 801 6e9 14e9
let y_on = 1/(v(tp_on)-v(tn_on))
let y_off = 1/(v(tp_off)-v(tn_off))
let g_on = real(y_on)
let g_off = real(y_off)
let b_off = imag(y_off)
meas ac fres when b_off=0
meas ac gon find g_on at=$&fres
meas ac goff find g_off at=$&fres
let loop_gain = (goff - gon) / goff
print fres goff gon loop_gain
rusage all
quit
.endc
.end
