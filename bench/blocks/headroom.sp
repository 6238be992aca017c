* headroom: lowest voltage across the tail of every CML stack, divider chain and reference path

* Run from a folder holding the corner's header.spice and the cells of ptat, vco_buffer,
* div2_iq, div2, ref_rx, bbpd and cml2cmos in cells.spice. The case that sets the limit is
* ss with hbt wcs at -40 C and vcc 2.375 V, because cold raises every Vbe of the stack.
.include header.spice
.include cells.spice
.options method=trap

vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* bias from ptat, switched branches on
venable bias_en 0 {vdd}
xptat bias_en ib_rx ib_ck ib_fb ib_bb ib_bbc ib_vco ib_buf ib_d1 ib_d2 ib_d3 ib_d4 ib_d5 ib_win ib_winc
+ icp vcm vvar vcc vdd 0 ptat
xqvco ib_vco ib_vco 0 0 npn13G2 Nx=1
xmcp icp icp vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* tank stand-in
* The tank crosses at vcc, its centre tap, which is where the buffer's tail sits lowest.
* The swing is the least of the tank's budget, 0.8 V peak differential.
vtp tank_p 0 sin({vcc} 0.4 10e9 0 0 0)
vtn tank_n 0 sin({vcc} 0.4 10e9 0 0 180)
rtp tank_p tp 20
rtn tank_n tn 20

* reference, 50 ohm per side at the bench levels of the loop
vrefp refp_source 0 pulse({vcc-0.5} {vcc-0.3} 0.5n 30p 30p 1.57n 3.2n)
vrefn refn_source 0 pulse({vcc-0.3} {vcc-0.5} 0.5n 30p 30p 1.57n 3.2n)
rrefp refp_source refp 50
rrefn refn_source refn 50

* divider chain
xbuf tp tn ckp ckn ib_buf vcc 0 vco_buffer
xd1 ckp ckn ip in qp qn d2p d2n ib_d1 vcc 0 div2_iq
xd2 d2p d2n d3p d3n d2mp d2mn ib_d2 vcc 0 div2 nx=4
xd3 d3p d3n d4p d4n d3mp d3mn ib_d3 vcc 0 div2 nx=3
xd4 d4p d4n d5p d5n d4mp d4mn ib_d4 vcc 0 div2 nx=2
xd5 d5p d5n fbp fbn d5mp d5mn ib_d5 vcc 0 div2 nx=2

* reference path and sampler
xrx refp refn rp rn ib_rx vcc 0 ref_rx
xbb fbp fbn rp rn bbp bbn ib_bb vcc 0 bbpd
xcref rp rn clk_ref ib_ck vcc vdd 0 cml2cmos
xcfb fbp fbn clk_fb ib_fb vcc vdd 0 cml2cmos
xcbb bbp bbn bb ib_bbc vcc vdd 0 cml2cmos

* loads: I and Q, and a flip-flop clock pin and an inverter on each converter
cip ip 0 100f
cin in 0 100f
cqp qp 0 100f
cqn qn 0 100f
xffref qref qrefn clk_ref 0 vdd vdd 0 sg13g2_dfrbp_1
xinvref yref clk_ref vdd 0 sg13g2_inv_1
xfffb qfb qfbn clk_fb 0 vdd vdd 0 sg13g2_dfrbp_1
xinvfb yfb clk_fb vdd 0 sg13g2_inv_1
xffbb qbb qbbn bb 0 vdd vdd 0 sg13g2_dfrbp_1
xinvbb ybb bb vdd 0 sg13g2_inv_1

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

.control
set noaskquit

* The operating point holds the tank at its crossing, so every clock pair sits balanced. The
* transient adds the dips of switching: D1 to D4 and the buffer toggle many times in 6 ns,
* D5 and the sampler at least once on each edge.
tran 1p 6n 0 1p
rusage time

* tail node to ground, then across the tail transistor alone
let buffer_tail_v = vecmin(v(xbuf.tail))
let d1_master_tail_v = vecmin(v(xd1.mtail))
let d1_slave_tail_v = vecmin(v(xd1.stail))
let d1_i_buffer_tail_v = vecmin(v(xd1.ibt))
let d1_q_buffer_tail_v = vecmin(v(xd1.qbt))
let d1_dummy_master_tail_v = vecmin(v(xd1.dmtail))
let d1_dummy_slave_tail_v = vecmin(v(xd1.dstail))
let d2_tail_v = min(vecmin(v(xd2.mtail)), vecmin(v(xd2.stail)))
let d3_tail_v = min(vecmin(v(xd3.mtail)), vecmin(v(xd3.stail)))
let d4_tail_v = min(vecmin(v(xd4.mtail)), vecmin(v(xd4.stail)))
let d5_tail_v = min(vecmin(v(xd5.mtail)), vecmin(v(xd5.stail)))
let ref_rx_tail_v = vecmin(v(xrx.tail))
let bbpd_tail_v = min(vecmin(v(xbb.tailm)), vecmin(v(xbb.tails)))
let converter_tail_v = min(min(vecmin(v(xcref.tlim)), vecmin(v(xcfb.tlim))), vecmin(v(xcbb.tlim)))

let buffer_vce_v = vecmin(v(xbuf.tail) - v(xbuf.etail))
let d1_master_vce_v = vecmin(v(xd1.mtail) - v(xd1.emt))
let d1_slave_vce_v = vecmin(v(xd1.stail) - v(xd1.est))
let d1_i_buffer_vce_v = vecmin(v(xd1.ibt) - v(xd1.ebi))
let d1_q_buffer_vce_v = vecmin(v(xd1.qbt) - v(xd1.ebq))
let d1_dummy_vce_v = min(vecmin(v(xd1.dmtail) - v(xd1.edmt)), vecmin(v(xd1.dstail) - v(xd1.edst)))
let d2_vce_v = min(vecmin(v(xd2.mtail) - v(xd2.emt)), vecmin(v(xd2.stail) - v(xd2.est)))
let d3_vce_v = min(vecmin(v(xd3.mtail) - v(xd3.emt)), vecmin(v(xd3.stail) - v(xd3.est)))
let d4_vce_v = min(vecmin(v(xd4.mtail) - v(xd4.emt)), vecmin(v(xd4.stail) - v(xd4.est)))
let d5_vce_v = min(vecmin(v(xd5.mtail) - v(xd5.emt)), vecmin(v(xd5.stail) - v(xd5.est)))
let ref_rx_vce_v = vecmin(v(xrx.tail) - v(xrx.etail))
let bbpd_vce_v = min(vecmin(v(xbb.tailm) - v(xbb.etailm)), vecmin(v(xbb.tails) - v(xbb.etails)))
let converter_vce_v = min(min(vecmin(v(xcref.tlim) - v(xcref.etail)), vecmin(v(xcfb.tlim) - v(xcfb.etail))), vecmin(v(xcbb.tlim) - v(xcbb.etail)))

* the dividers must still divide: D5 and the sampler crossed at least once
let d5_swing_v = vecmax(v(fbp) - v(fbn)) - vecmin(v(fbp) - v(fbn))
let i_swing_v = vecmax(v(ip) - v(in)) - vecmin(v(ip) - v(in))

print buffer_tail_v d1_master_tail_v d1_slave_tail_v d1_i_buffer_tail_v d1_q_buffer_tail_v
print d1_dummy_master_tail_v d1_dummy_slave_tail_v d2_tail_v d3_tail_v d4_tail_v d5_tail_v
print ref_rx_tail_v bbpd_tail_v converter_tail_v
print buffer_vce_v d1_master_vce_v d1_slave_vce_v d1_i_buffer_vce_v d1_q_buffer_vce_v
print d1_dummy_vce_v d2_vce_v d3_vce_v d4_vce_v d5_vce_v ref_rx_vce_v bbpd_vce_v converter_vce_v
print d5_swing_v i_swing_v
.endc
.end
