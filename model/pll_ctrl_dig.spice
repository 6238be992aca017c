* pll_ctrl co-simulated in Icarus through d_cosim, with bridges to the 1.2 V nets

.subckt pll_ctrl_dig clk_ref clk_fb bb win rst_n clk_ctrl pfd_en bias_en vco_en locked lol c0 c1 c2
+ c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21
+ f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44
+ f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 f64 f65 f66 f67
+ f68 f69 f70 f71 f72 f73 f74 f75 f76 f77 f78 f79 wdone vdd gnd

* The bridges take and drive single-ended voltages to node 0, where every parent ties gnd.
* Differential %vd ports to gnd were the first form, and ngspice 45 then crashed in some runs,
* by how its memory happened to lie (the length of a path in the environment was enough
* to move it).

* Input bridges
ain [rst_n win bb clk_fb clk_ref]
+ [d_rst_n d_win d_bb d_clk_fb d_clk_ref] pll_ctrl_in
.model pll_ctrl_in adc_bridge in_low=0.45 in_high=0.75 rise_delay=1p fall_delay=1p

* Logic
* d_cosim takes the ports in their declared order and each one from its most significant bit, so
* the inputs are {rst_n win bb clk_fb clk_ref} and the outputs dout (the writer's done flag, c6 to
* clk_ctrl), fine_low (f31 to f0), fine_mid (f63 to f32) and fine_high (f79 to f64).
acosim [d_rst_n d_win d_bb d_clk_fb d_clk_ref]
+ [ d_wdone d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_lol d_locked d_vco_en d_bias_en d_pfd_en
+ d_clk_ctrl d_f31 d_f30 d_f29 d_f28 d_f27 d_f26 d_f25 d_f24 d_f23 d_f22 d_f21 d_f20 d_f19
+ d_f18 d_f17 d_f16 d_f15 d_f14 d_f13 d_f12 d_f11 d_f10 d_f9 d_f8 d_f7 d_f6 d_f5 d_f4 d_f3
+ d_f2 d_f1 d_f0 d_f63 d_f62 d_f61 d_f60 d_f59 d_f58 d_f57 d_f56 d_f55 d_f54 d_f53 d_f52 d_f51
+ d_f50 d_f49 d_f48 d_f47 d_f46 d_f45 d_f44 d_f43 d_f42 d_f41 d_f40 d_f39 d_f38 d_f37 d_f36
+ d_f35 d_f34 d_f33 d_f32 d_f79 d_f78 d_f77 d_f76 d_f75 d_f74 d_f73 d_f72 d_f71 d_f70 d_f69
+ d_f68 d_f67 d_f66 d_f65 d_f64 ]
+ pll_ctrl_cosim
.model pll_ctrl_cosim d_cosim simulation="ivlng" sim_args=["./pll_ctrl_cosim.vvp"]
+ delay=1p

* Output bridges
aout [ d_wdone d_clk_ctrl d_pfd_en d_bias_en d_vco_en d_locked d_lol d_c0 d_c1 d_c2 d_c3 d_c4 d_c5
+ d_c6 d_f0 d_f1 d_f2 d_f3 d_f4 d_f5 d_f6 d_f7 d_f8 d_f9 d_f10 d_f11 d_f12 d_f13 d_f14 d_f15
+ d_f16 d_f17 d_f18 d_f19 d_f20 d_f21 d_f22 d_f23 d_f24 d_f25 d_f26 d_f27 d_f28 d_f29 d_f30
+ d_f31 d_f32 d_f33 d_f34 d_f35 d_f36 d_f37 d_f38 d_f39 d_f40 d_f41 d_f42 d_f43 d_f44 d_f45
+ d_f46 d_f47 d_f48 d_f49 d_f50 d_f51 d_f52 d_f53 d_f54 d_f55 d_f56 d_f57 d_f58 d_f59 d_f60
+ d_f61 d_f62 d_f63 d_f64 d_f65 d_f66 d_f67 d_f68 d_f69 d_f70 d_f71 d_f72 d_f73 d_f74 d_f75
+ d_f76 d_f77 d_f78 d_f79 ]
+ [ wdone clk_ctrl pfd_en bias_en vco_en locked lol c0 c1 c2 c3 c4 c5 c6 f0 f1 f2 f3 f4 f5 f6 f7
+ f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30
+ f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53
+ f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76
+ f77 f78 f79 ]
+ pll_ctrl_out
.model pll_ctrl_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=30p t_fall=30p input_load=1f

.ends pll_ctrl_dig
