* truquad-clock whole loop on transistors
.include header.spice
.include cells.spice
.include parents.spice
.include pll_ctrl_dig.spice
.include reference.spice
.include run.spice

* supplies
* The 1.2 V net is named dvdd because ngspice 45 turns a node named after a parameter into
* that parameter's value once the node stands past the hundredth on an instance line, and
* the pll's vdd stands there: named vdd, every vdd net inside the pll floated.
vcc vcc 0 {vcc}
vdd dvdd 0 {vdd}

* logic reset, released at 5 ns as in the model, so that the register writes fall on the same
* reference edges. The co-simulation sees no level before the first input event, so a short
* high pulse gives it the falling edge that clears the logic.
vrst rst_n 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0 5n 0 5.05n {vdd})

* analog top and logic. The bias is on from the start, as the sequencer leaves it after its
* wait, and the logic's own bias_en drives nothing here.
vbias bias_on 0 {vdd}
xpll refp refn ip in qp qn clk_ref clk_fb bb win pfd_en bias_on vco_en
+ c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76 f77 f78 f79
+ vcc dvdd 0 pll
xctrl clk_ref clk_fb bb win rst_n clk_ctrl pfd_en bias_en vco_en locked lol
+ c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76 f77 f78 f79
+ wdone dvdd 0 pll_ctrl_dig

* outputs into 100 fF per side
cip ip 0 100f
cin in 0 100f
cqp qp 0 100f
cqn qn 0 100f

* probes for the bench, not part of the circuit
bfine nfine 0 v=(v(f0)+v(f1)+v(f2)+v(f3)+v(f4)+v(f5)+v(f6)+v(f7)+v(f8)+v(f9)+v(f10)+v(f11)+v(f12)+v(f13)+v(f14)+v(f15)+v(f16)+v(f17)+v(f18)+v(f19)+v(f20)+v(f21)+v(f22)+v(f23)+v(f24)+v(f25)+v(f26)+v(f27)+v(f28)+v(f29)+v(f30)+v(f31)+v(f32)+v(f33)+v(f34)+v(f35)+v(f36)+v(f37)+v(f38)+v(f39)+v(f40)+v(f41)+v(f42)+v(f43)+v(f44)+v(f45)+v(f46)+v(f47)+v(f48)+v(f49)+v(f50)+v(f51)+v(f52)+v(f53)+v(f54)+v(f55)+v(f56)+v(f57)+v(f58)+v(f59)+v(f60)+v(f61)+v(f62)+v(f63)+v(f64)+v(f65)+v(f66)+v(f67)+v(f68)+v(f69)+v(f70)+v(f71)+v(f72)+v(f73)+v(f74)+v(f75)+v(f76)+v(f77)+v(f78)+v(f79))/{vdd}
btank tank 0 v=v(xpll.tp)-v(xpll.tn)

.options method=trap
* Only the vectors the bench reads are kept. A long run that keeps every node can take
* gigabytes, and ngspice then crashes.
.save v(clk_ref) v(clk_fb) v(tank) v(nfine) v(xpll.vctrl) v(pfd_en) v(wdone) v(bb) v(clk_ctrl) v(bias_en)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
wrdata waves.txt v(clk_ref) v(clk_fb) v(tank) v(nfine) v(xpll.vctrl) v(pfd_en) v(wdone) v(bb) v(clk_ctrl) v(bias_en)
quit
.endc
.end
