* truquad-clock power: the whole analog top at the corner's codes, outputs loaded
.include header.spice
.include cells.spice
.include parents.spice
.include run.spice
.include codes.spice

* supplies
* The analog top's supply nets have their own names. ngspice's parameter pass turns a node
* named like a parameter (vcc, vdd) into a new, unconnected node when it stands at the 100th
* port or later of an instance, and pll has 103 ports.
vcc supply_cc 0 {vcc}
vdd supply_dd 0 {vdd}

* The logic's outputs are held, and the logic's own power is not in this deck. The bank codes
* come from codes.spice, and pfd_en rises at tenable.
vbias bias_en 0 {vdd}
vvco vco_en 0 {vdd}
vpfd pfd_en 0 pwl(0 0 {tenable} 0 {tenable+30p} {vdd})

* reference, 50 ohm per side, 30 ps edges, the first rising edge centred on tsource
vrefp refp_source 0 pulse({vcc-0.5} {vcc-0.3} {tsource-15p} 30p 30p {tref/2-30p} {tref})
vrefn refn_source 0 pulse({vcc-0.3} {vcc-0.5} {tsource-15p} 30p 30p {tref/2-30p} {tref})
rrefp refp_source refp 50
rrefn refn_source refn 50

* analog top
xpll refp refn ip in qp qn clk_ref clk_fb bb win pfd_en bias_en vco_en
+ c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76 f77 f78 f79
+ supply_cc supply_dd 0 pll

* I and Q into 100 fF per side
cip ip 0 100f
cin in 0 100f
cqp qp 0 100f
cqn qn 0 100f

* logic inputs on clk_ref, clk_fb, bb and win
* The load inverters run from their own supply, because their switching belongs to the
* logic's power and not to the analog top's.
vlogic vdd_logic 0 {vdd}
xload_ref load_ref clk_ref vdd_logic 0 sg13g2_inv_1
xload_fb load_fb clk_fb vdd_logic 0 sg13g2_inv_1
xload_bb load_bb bb vdd_logic 0 sg13g2_inv_1
xload_win load_win win vdd_logic 0 sg13g2_inv_1

* start from a small imbalance of the tank
.ic v(xpll.tp)={vcc+0.02} v(xpll.tn)={vcc-0.02}

btank tank 0 v=v(xpll.tp)-v(xpll.tn)
.options method=trap
.include options.spice
.save v(tank) v(clk_ref) v(clk_fb) v(pfd_en) v(xpll.vctrl) i(vcc) i(vdd) v(ip) v(qp)

* what the pass measures
.include measure.spice
.end
