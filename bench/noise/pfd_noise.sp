* truquad-clock PFD noise with every node held at instants of its edges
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

* The flip-flops with a clock held part-way have no operating point that Newton finds, so every
* PFD node is pinned through 10 H to its voltage in pfd_tran.sp at the held instant.
xpfd ref fb en up dn vdd 0 pfd
xcp up dn vctrl vcm icp vdd 0 cp
vhold vctrl vcm 0
ven_pfd en 0 {vdd}

* Every operating point of these held levels fails direct Newton and is found by gmin stepping,
* so direct Newton is skipped (noopiter), which took a third to a half off this deck with the
* same results within 1e-8.
.options method=trap itl1=100 noopiter
.include pfd_runs.spice
.end
