* truquad-clock spur bench: oscillator gain, tank with banks and varactor and the buffer as load
.include header.spice
.include cells.spice
.include parents.spice
.include codes.spice
.include options.spice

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
rb_d1 ib_d1 0 10k
rb_d2 ib_d2 0 10k
rb_d3 ib_d3 0 10k
rb_d4 ib_d4 0 10k
rb_d5 ib_d5 0 10k
rb_win ib_win 0 10k
rb_winc ib_winc 0 10k
xmcp icp icp vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* vctrl held at tune from vcm; codes.spice places the oscillator
vtune vctrl vcm {tune}

* buffer, 25 fF a side standing in for D1's clock input
xbuf tp tn ckp ckn ib_buf vcc 0 vco_buffer
cw_ckp ckp 0 25f
cw_ckn ckn 0 25f

* start from a small imbalance of the tank
.ic v(tp)={vcc+0.05} v(tn)={vcc-0.05}

* tank voltage, whose rising zero crossings codes.spice counts
btank tank 0 v=v(tp)-v(tn)
.options method=trap

.control
run
rusage all
quit
.endc
.end
