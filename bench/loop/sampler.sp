* truquad-clock sampler offset: bbpd's decision point against the PFD's zero
.include header.spice
.include cells.spice
.include reference.spice
.include run.spice

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
xptat bias_en ib_rx ib_ck ib_fb ib_bb ib_bbc ib_vco ib_buf ib_d1 ib_d2 ib_d3 ib_d4 ib_d5 ib_win ib_winc
+ icp vcm vvar vcc vdd 0 ptat
xqvco ib_vco ib_vco 0 0 npn13G2 Nx=1
xqbuf ib_buf ib_buf 0 0 npn13G2 Nx=1
xqd1 ib_d1 ib_d1 0 0 npn13G2 Nx=1
xqd2 ib_d2 ib_d2 0 0 npn13G2 Nx=1
xqd3 ib_d3 ib_d3 0 0 npn13G2 Nx=1
xqd4 ib_d4 ib_d4 0 0 npn13G2 Nx=1

* D5 makes the divided clock from a 625 MHz CML clock, as D4 drives it in the loop. Its own
* output stage sets the feedback edges, so they follow the corner as they do in the loop.
* The clock starts balanced and swings from 0.34 ns on. With either level held at the
* operating point, D5's latches made the deck fail to converge at typical or at slow.
vd5p d5p_source 0 pwl(0 {vcc-0.2} 0.3n {vcc-0.2} 0.34n {vcc} 1.1n {vcc} 1.14n {vcc-0.4} 1.9n {vcc-0.4} 1.94n {vcc}) r=0.34n
vd5n d5n_source 0 pwl(0 {vcc-0.2} 0.3n {vcc-0.2} 0.34n {vcc-0.4} 1.1n {vcc-0.4} 1.14n {vcc} 1.9n {vcc} 1.94n {vcc-0.4}) r=0.34n
rd5p d5p_source d5p 1.2k
rd5n d5n_source d5n 1.2k
xd5 d5p d5n fbp fbn d5mp d5mn ib_d5 vcc 0 div2 nx=2

* reference, sampler, window flip-flop and converters as in the analog top
xrx refp refn rp rn ib_rx vcc 0 ref_rx
xbb fbp fbn rp rn bbp bbn ib_bb vcc 0 bbpd
xcref rp rn clk_ref ib_ck vcc vdd 0 cml2cmos
xcfb fbp fbn clk_fb ib_fb vcc vdd 0 cml2cmos
xcbb bbp bbn bb ib_bbc vcc vdd 0 cml2cmos
xwin d5mp d5mn rp rn winp winn ib_win vcc 0 bbpd
xcwin winp winn win ib_winc vcc vdd 0 cml2cmos

* The PFD and pump load the converters, vctrl held at vcm. An enabled PFD has no operating
* point with its clocks at rest, so pfd_en rises after it.
ven_pfd pfd_en 0 pwl(0 0 0.5n 0 0.53n {vdd})
xpfd clk_ref clk_fb pfd_en up dn vdd 0 pfd
xcp up dn vctrl vcm icp vdd 0 cp
vhold vctrl vcm 0

* loads of the logic's bb and win inputs
xbbload bb_load bb vdd 0 sg13g2_inv_1
xwinload win_load win vdd 0 sg13g2_inv_1

* routing between blocks, 5 fF a net
cw_d5p d5p 0 5f
cw_d5n d5n 0 5f
cw_fbp fbp 0 5f
cw_fbn fbn 0 5f
cw_d5mp d5mp 0 5f
cw_d5mn d5mn 0 5f
cw_rp rp 0 5f
cw_rn rn 0 5f
cw_bbp bbp 0 5f
cw_bbn bbn 0 5f
cw_winp winp 0 5f
cw_winn winn 0 5f
cw_clk_ref clk_ref 0 5f
cw_clk_fb clk_fb 0 5f
cw_bb bb 0 5f
cw_win win 0 5f
cw_up up 0 5f
cw_dn dn 0 5f

* The bench writes the options with the run, so that it can retry the operating point with
* another gmin. At fast the operating point converges only with reltol at 1e-4.
.save v(clk_ref) v(clk_fb) v(bb) v(win) v(rp) v(rn) v(fbp) v(fbn)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
rusage all
wrdata waves.txt v(clk_ref) v(clk_fb) v(bb) v(win) v(rp) v(rn) v(fbp) v(fbn)
quit
.endc
.end
