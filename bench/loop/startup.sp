* truquad-clock cold start: ptat, ref_rx, the clk_ref converter and the logic's reset release
.include header.spice
.include cells.spice
.include pll_ctrl_dig.spice
.include reference.spice

* supplies ramp up from zero together
vcc vcc 0 pwl(0 0 100n {vcc})
vdd vdd 0 pwl(0 0 100n {vdd})

* rst_n is held low until the supplies are up. The co-simulation sees no level before the
* first input event, so a short high pulse gives it the falling edge that clears the logic.
vrst rst_n 0 pwl(0 0 105n 0 105.05n {vdd} 105.5n {vdd} 105.55n 0 120n 0 120.05n {vdd})

* always-on path
xptat bias_en ib_rx ib_ck ib_fb ib_bb ib_bbc ib_vco ib_buf ib_d1 ib_d2 ib_d3 ib_d4 ib_d5 ib_win ib_winc
+ icp vcm vvar vcc vdd 0 ptat
xrx refp refn rp rn ib_rx vcc 0 ref_rx
xcref rp rn clk_ref ib_ck vcc vdd 0 cml2cmos
cw_rp rp 0 5f
cw_rn rn 0 5f
cw_clk_ref clk_ref 0 5f

* switched outputs of ptat into their blocks' mirror inputs
xqfb ib_fb ib_fb 0 0 npn13G2 Nx=1
xqbb ib_bb ib_bb 0 0 npn13G2 Nx=1
xqbbc ib_bbc ib_bbc 0 0 npn13G2 Nx=1
xqvco ib_vco ib_vco 0 0 npn13G2 Nx=1
xqbuf ib_buf ib_buf 0 0 npn13G2 Nx=1
xqd1 ib_d1 ib_d1 0 0 npn13G2 Nx=1
xqd2 ib_d2 ib_d2 0 0 npn13G2 Nx=1
xqd3 ib_d3 ib_d3 0 0 npn13G2 Nx=1
xqd4 ib_d4 ib_d4 0 0 npn13G2 Nx=1
xqd5 ib_d5 ib_d5 0 0 npn13G2 Nx=1
xqwin ib_win ib_win 0 0 npn13G2 Nx=1
xqwinc ib_winc ib_winc 0 0 npn13G2 Nx=1
xmcp icp icp vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* logic, with the feedback clock and bb idle
vfb clk_fb 0 0
vbb bb 0 0
* The start-up run never reaches lock, where the window rule acts.
vwin win 0 {vdd}
xctrl clk_ref clk_fb bb win rst_n clk_ctrl pfd_en bias_en vco_en locked lol
+ c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76 f77 f78 f79
+ wdone vdd 0 pll_ctrl_dig

.options method=trap
.tran 1p 600n 0 10p

* Only the vectors the bench reads are kept. A long run that keeps every node can take
* gigabytes, and ngspice then crashes.
.save v(clk_ref) v(clk_ctrl) v(bias_en) v(vco_en) v(vcm) v(vvar)

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt v(clk_ref) v(clk_ctrl) v(bias_en) v(vco_en) v(vcm) v(vvar)
quit
.endc
.end
