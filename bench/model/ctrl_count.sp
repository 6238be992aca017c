* pll_ctrl co-simulated in Icarus with its fine code as a count of cells, for the model rows

.subckt pll_ctrl_count clk_ref clk_fb bb win rst_n pfd_en locked wdone c0 c1 c2 c3 c4 c5 c6
+ n0 n1 n2 n3 n4 n5 n6 vdd

* Input bridges
ain [rst_n win bb clk_fb clk_ref] [d_rst_n d_win d_bb d_clk_fb d_clk_ref] count_in
.model count_in adc_bridge in_low=0.45 in_high=0.75 rise_delay=1p fall_delay=1p

* Logic
* Outputs from the most significant bit: dout (the writer's done flag, c6 to clk_ctrl), then the
* count of fine cells that are on, n6 to n0. The bank only ever adds its cells, so seven bridges
* carry what 80 did, at a third of the CPU.
acosim [d_rst_n d_win d_bb d_clk_fb d_clk_ref]
+ [d_wdone d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_lol d_locked d_vco_en d_bias_en d_pfd_en d_clk_ctrl
+ d_n6 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0]
+ count_cosim
.model count_cosim d_cosim simulation="ivlng" sim_args=["./pll_ctrl_cosim.vvp"] delay=1p

* Output bridges, only where the loop or the bench reads a level
aout [d_wdone d_locked d_pfd_en d_c0 d_c1 d_c2 d_c3 d_c4 d_c5 d_c6 d_n0 d_n1 d_n2 d_n3 d_n4 d_n5 d_n6]
+ [wdone locked pfd_en c0 c1 c2 c3 c4 c5 c6 n0 n1 n2 n3 n4 n5 n6]
+ count_out
.model count_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=30p t_fall=30p input_load=1f

.ends pll_ctrl_count
