* truquad-clock ten reference cycles on transistors, started in lock
.include header.spice
.include cells.spice
.include parents.spice
.include reference.spice
.include codes.spice
.include run.spice

* supplies
* The 1.2 V net is named dvdd because ngspice 45 turns a node named after a parameter into
* that parameter's value once the node stands past the hundredth on an instance line, and
* the pll's vdd stands there: named vdd, every vdd net inside the pll floated.
vcc vcc 0 {vcc}
vdd dvdd 0 {vdd}

* The logic's outputs are held at the locked codes for these few cycles; pfd_en comes from
* codes.spice, half a reference period ahead of the first compared edge.
vbias bias_en 0 {vdd}
vvco vco_en 0 {vdd}

* analog top
xpll refp refn ip in qp qn clk_ref clk_fb bb win pfd_en bias_en vco_en
+ c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76 f77 f78 f79
+ vcc dvdd 0 pll

* outputs into 100 fF per side
cip ip 0 100f
cin in 0 100f
cqp qp 0 100f
cqn qn 0 100f

* loads of the logic's bb and win inputs
xbbload bb_load bb dvdd 0 sg13g2_inv_1
xwinload win_load win dvdd 0 sg13g2_inv_1

* start from a small imbalance of the tank
.ic v(xpll.tp)={vcc+0.02} v(xpll.tn)={vcc-0.02}

btank tank 0 v=v(xpll.tp)-v(xpll.tn)
* ptat's core finds its operating point under one gmin at one corner and not at another, so
* the bench writes gmin into options.spice and tries the next value where a run finds none.
* Every value tried is far below any current that sets a bias here.
.options method=trap
.include options.spice
* Only the vectors the bench reads are kept. A long run that keeps every node can take
* gigabytes, and ngspice then crashes.
.save v(clk_ref) v(clk_fb) v(tank) v(xpll.vctrl) v(pfd_en) v(bb) v(xpll.vcm)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
rusage all
wrdata waves.txt v(clk_ref) v(clk_fb) v(tank) v(xpll.vctrl) v(pfd_en) v(bb) v(xpll.vcm)
quit
.endc
.end
