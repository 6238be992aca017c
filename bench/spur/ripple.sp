* truquad-clock spur bench: reference path, PFD and pump into the varactor at one sampler skew
.include header.spice
.include cells.spice
.include edges.spice
.include options.spice

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
xptat bias_en ib_rx ib_ck ib_fb ib_bb ib_bbc ib_vco ib_buf ib_d1 ib_d2 ib_d3 ib_d4 ib_d5 ib_win ib_winc
+ icp vcm vvar vcc vdd 0 ptat
rb_vco ib_vco 0 10k
rb_buf ib_buf 0 10k
rb_d1 ib_d1 0 10k
rb_d2 ib_d2 0 10k
rb_d3 ib_d3 0 10k
rb_d4 ib_d4 0 10k
rb_d5 ib_d5 0 10k
rb_win ib_win 0 10k
rb_winc ib_winc 0 10k

* reference, 50 ohm a side with 30 ps edges
vrefp refp_source 0 pulse({vcc-0.5} {vcc-0.3} {tref-15p} 30p 30p {period/2-30p} {period})
vrefn refn_source 0 pulse({vcc-0.3} {vcc-0.5} {tref-15p} 30p 30p {period/2-30p} {period})
rrefp refp_source refp 50
rrefn refn_source refn 50

* divided clock as the last divider drives it, 200 ohm a side with 50 ps edges
vfbp fbp_source 0 pulse({vcc-0.4} {vcc} {tfb-25p} 50p 50p {period/2-50p} {period})
vfbn fbn_source 0 pulse({vcc} {vcc-0.4} {tfb-25p} 50p 50p {period/2-50p} {period})
rfbp fbp_source fbp 200
rfbn fbn_source fbn 200

* reference path, sampler and converters
xrx refp refn rp rn ib_rx vcc 0 ref_rx
xbb fbp fbn rp rn bbp bbn ib_bb vcc 0 bbpd
xcref rp rn clk_ref ib_ck vcc vdd 0 cml2cmos
xcfb fbp fbn clk_fb ib_fb vcc vdd 0 cml2cmos
xcbb bbp bbn bb ib_bbc vcc vdd 0 cml2cmos

* the logic's clock and bb inputs
xffref qref qrefn clk_ref vdd vdd vdd 0 sg13g2_dfrbp_1
xfffb qfb qfbn clk_fb vdd vdd vdd 0 sg13g2_dfrbp_1
xinvbb bbload bb vdd 0 sg13g2_inv_1

* PFD enabled by the logic half a period before the first compared edge
ven_pfd pfd_en 0 pwl(0 0 {tref-period/2} 0 {tref-period/2+30p} {vdd})
xpfd clk_ref clk_fb pfd_en up dn vdd 0 pfd
xcp up dn vctrl vcm icp vdd 0 cp

* varactor with its tank side held at vcc, the tank's level
xvar vcc vcc vctrl vvar 0 varactor

* The pump's expected mean current, from a bench source until the first compared edge, starts
* vctrl, the vcm follower and the pump's replica loop nearer their settled state. At typical
* the cycle mean of the +10 ps run moved more than 0.1 mV a cycle until cycle 19 without it (at
* 20 ps steps) and until cycle 5 with it (at 10 ps). The source is off for the whole
* measurement.
ipre 0 vctrl pwl(0 {ipre} {tref-100p} {ipre} {tref} 0)

* routing between blocks, 5 fF a net
cw_rp rp 0 5f
cw_rn rn 0 5f
cw_fbp fbp 0 5f
cw_fbn fbn 0 5f
cw_bbp bbp 0 5f
cw_bbn bbn 0 5f
cw_clk_ref clk_ref 0 5f
cw_clk_fb clk_fb 0 5f
cw_bb bb 0 5f
cw_up up 0 5f
cw_dn dn 0 5f
cw_vctrl vctrl 0 5f

.options method=trap
.save v(vctrl) v(clk_ref) v(clk_fb) v(up) v(dn)

* The bench writes the control with the run: a ripple run stops at the end of each cycle from
* its first check on and ends once the cycle mean of vctrl has settled.
.include control.spice
.end
