* Bias, divider chain, reference path and converters shared by the chain decks

* bias
xptat bias_en ib_rx ib_ck ib_fb ib_bb ib_bbc ib_vco ib_buf ib_d1 ib_d2 ib_d3 ib_d4 ib_d5 ib_win ib_winc
+ icp vcm vvar vcc vdd 0 ptat
xmcp icp icp vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* vctrl rests at vcm, as with the PFD held in reset
vtune vctrl vcm 0

* divider chain
* The master latch nets take the names of the latch nodes inside each divider (xd2.mp and
* so on), because the noise budget reads them under those names.
xbuf tp tn ckp ckn ib_buf vcc 0 vco_buffer
xd1 ckp ckn ip in qp qn d2p d2n ib_d1 vcc 0 div2_iq
xd2 d2p d2n d3p d3n xd2.mp xd2.mn ib_d2 vcc 0 div2 nx=4
xd3 d3p d3n d4p d4n xd3.mp xd3.mn ib_d3 vcc 0 div2 nx=3
xd4 d4p d4n d5p d5n xd4.mp xd4.mn ib_d4 vcc 0 div2 nx=2
xd5 d5p d5n fbp fbn xd5.mp xd5.mn ib_d5 vcc 0 div2 nx=2
cl_ip ip 0 100f
cl_in in 0 100f
cl_qp qp 0 100f
cl_qn qn 0 100f

* reference path, sampler and converters
xrx refp refn rp rn ib_rx vcc 0 ref_rx
xbb fbp fbn rp rn bbp bbn ib_bb vcc 0 bbpd
xcref rp rn clk_ref ib_ck vcc vdd 0 cml2cmos
xcfb fbp fbn clk_fb ib_fb vcc vdd 0 cml2cmos
xcbb bbp bbn bb ib_bbc vcc vdd 0 cml2cmos

* converter loads, a flip-flop clock pin each
xffref qref qrefn clk_ref vdd vdd vdd 0 sg13g2_dfrbp_1
xfffb qfb qfbn clk_fb vdd vdd vdd 0 sg13g2_dfrbp_1
xffbb qbb qbbn bb vdd vdd vdd 0 sg13g2_dfrbp_1

* routing between blocks
cw_ckp ckp 0 5f
cw_ckn ckn 0 5f
cw_d2p d2p 0 5f
cw_d2n d2n 0 5f
cw_d3p d3p 0 5f
cw_d3n d3n 0 5f
cw_d4p d4p 0 5f
cw_d4n d4n 0 5f
cw_d5p d5p 0 5f
cw_d5n d5n 0 5f
cw_fbp fbp 0 5f
cw_fbn fbn 0 5f
cw_rp rp 0 5f
cw_rn rn 0 5f
cw_bbp bbp 0 5f
cw_bbn bbn 0 5f
cw_clk_ref clk_ref 0 5f
cw_clk_fb clk_fb 0 5f
cw_bb bb 0 5f
