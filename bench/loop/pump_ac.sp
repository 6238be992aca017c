* truquad-clock pump fit: resistor and ripple pole at the corner, with the varactor's load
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

* idle pump: en low holds the PFD in reset
ven_pfd en 0 0
vref ref 0 0
vfb fb 0 0
xpfd ref fb en up dn vdd 0 pfd
xcp up dn vctrl vcm icp vdd 0 cp

* the varactor loads vctrl, its tank side held at vcc
xvar vcc vcc vctrl vvar 0 varactor

* test current into vctrl
itest 0 vctrl dc 0 ac 1

.options method=trap
.ac dec 40 1e5 1e10

.control
op
let vrest = v(vcm)
print vrest
run
meas ac r find vm(vctrl) at=1e5
let half = r / sqrt(2)
set level = "$&half"
meas ac pole when vm(vctrl)=$level
quit
.endc
.end
