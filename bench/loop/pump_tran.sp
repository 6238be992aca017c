* truquad-clock pump fit: pfd and cp currents and delays at the corner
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

* clocks through standard-cell drivers
* ref alone at 2 ns holds UP, fb at 6 ns ends it; fb alone at 10 ns holds DN, ref at 14 ns ends it;
* both together at 18 ns give the reset pulse
vref refs 0 pwl(0 0 2n 0 2.03n {vdd} 4n {vdd} 4.03n 0 14n 0 14.03n {vdd} 16n {vdd} 16.03n 0
+ 18n 0 18.03n {vdd} 20n {vdd} 20.03n 0)
vfb fbs 0 pwl(0 0 6n 0 6.03n {vdd} 8n {vdd} 8.03n 0 10n 0 10.03n {vdd} 12n {vdd} 12.03n 0
+ 18n 0 18.03n {vdd} 20n {vdd} 20.03n 0)
xdref refb refs vdd 0 sg13g2_inv_1
xdref2 ref refb vdd 0 sg13g2_inv_1
xdfb fbb fbs vdd 0 sg13g2_inv_1
xdfb2 fb fbb vdd 0 sg13g2_inv_1
ven_pfd en 0 pwl(0 0 1n 0 1.03n {vdd})

* pfd and pump with vctrl held at vcm
xpfd ref fb en up dn vdd 0 pfd
xcp up dn vctrl vcm icp vdd 0 cp
vhold vctrl vcm 0

* A 5 ps maximum step moved the delays by 0.2 ps at most, the currents by under 0.01 % and the
* net charge by 0.02 ps of up current against a 2 ps step at typical and fast, in 40 % of the
* CPU.
.options method=trap
.tran 1p 22n 0 5p
.meas tran iup avg i(vhold) from=4n to=5.5n
.meas tran idn avg i(vhold) from=12n to=13.5n
.meas tran tref when v(ref)='vdd/2' rise=1
.meas tran tup when v(up)='vdd/2' rise=1
.meas tran trise when v(dn)='vdd/2' rise=3
.meas tran tfall when v(dn)='vdd/2' fall=3
.meas tran ipup param='iup'
.meas tran ipdn param='-idn'
.meas tran tpfd param='tup-tref'
.meas tran treset param='tfall-trise'
* net charge of the pulses when both edges arrive together, as time at the up current
.meas tran qboth integ i(vhold) from=17.9n to=19.9n
.meas tran tnet param='qboth/iup'

.control
run
quit
.endc
.end
