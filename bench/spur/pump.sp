* truquad-clock spur bench: pump currents with vctrl held, and the PFD's reset pulse
.include header.spice
.include cells.spice
.include hold.spice
.include options.spice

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
* ref alone at 1 ns holds UP, fb at 5.5 ns ends it; fb alone at 8 ns holds DN, ref at 12.5 ns
* ends it; both together at 15 ns give the reset pulse
vref refs 0 pwl(0 0 1n 0 1.03n {vdd} 2n {vdd} 2.03n 0 12.5n 0 12.53n {vdd} 13.5n {vdd} 13.53n 0
+ 15n 0 15.03n {vdd} 16n {vdd} 16.03n 0)
vfb fbs 0 pwl(0 0 5.5n 0 5.53n {vdd} 6.5n {vdd} 6.53n 0 8n 0 8.03n {vdd} 9n {vdd} 9.03n 0
+ 15n 0 15.03n {vdd} 16n {vdd} 16.03n 0)
rref refs refr 50
rfb fbs fbr 50
xdref refb refr vdd 0 sg13g2_inv_1
xdref2 ref refb vdd 0 sg13g2_inv_2
xdfb fbb fbr vdd 0 sg13g2_inv_1
xdfb2 fb fbb vdd 0 sg13g2_inv_2
ven_pfd en 0 pwl(0 0 0.3n 0 0.33n {vdd})

* pfd and pump, vctrl held at hold from vcm
xpfd ref fb en up dn vdd 0 pfd
xcp up dn vctrl vcm icp vdd 0 cp
vhold vctrl vcm {hold}

* Each current is taken 3 to 4 ns after its side switched on, less the held source's current
* before the first edge, which is the resistor's share.
* At fast ptat's core found no operating point here with vctrl held 0.1 V above vcm, even from
* node voltages of the ripple deck. A 1 Tohm shunt on every node lets it converge; the pump
* currents at -0.1 V moved by under 0.01 % with it.
.options method=trap rshunt=1e12
.meas tran ibase avg i(vhold) from=0.5n to=0.95n
.meas tran iupon avg i(vhold) from=4n to=5n
.meas tran idnon avg i(vhold) from=11.5n to=12.5n
.meas tran ipup param='iupon-ibase'
.meas tran ipdn param='ibase-idnon'
.meas tran tuprise when v(up)='vdd/2' rise=3
.meas tran tdnrise when v(dn)='vdd/2' rise=3
.meas tran tupfall when v(up)='vdd/2' fall=3
.meas tran tdnfall when v(dn)='vdd/2' fall=3
.meas tran treset param='min(tupfall,tdnfall)-max(tuprise,tdnrise)'

.control
run
rusage all
quit
.endc
.end
