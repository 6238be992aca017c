* truquad-clock oscillator impulse sensitivity from charge kicks across the cycle
.include header.spice
.include cells.spice
.include parents.spice
.include codes.spice
.include kicks.spice

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
vvco vco_en 0 {vdd}
xptat bias_en ib_rx ib_ck ib_fb ib_bb ib_bbc ib_vco ib_buf ib_d1 ib_d2 ib_d3 ib_d4 ib_d5 ib_win ib_winc
+ icp vcm vvar vcc vdd 0 ptat
xmcp icp icp vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* vctrl rests at vcm, as with the PFD held in reset
vtune vctrl vcm 0

* buffer, 25 fF a side standing in for D1's clock input
xbuf tp tn ckp ckn ib_buf vcc 0 vco_buffer
cw_ckp ckp 0 25f
cw_ckn ckn 0 25f

.ic v(tp)={vcc+0.05} v(tn)={vcc-0.05}
* Newton from zero fails and gmin stepping finds the point, as in the oscillator fit, so
* Newton's limit goes back to ngspice's 100 from the header's 1000, with the same waves.
* KLU takes 15 % off the transient, and the ISF, amplitude and tail pushing stay within 1e-6.
.options method=trap itl1=100 klu

.control
run
rusage time
let tank = v(tp) - v(tn)
set wr_singlescale
set wr_vecnames
wrdata isf_waves.txt tank v(tp) v(tn) v(xosc.xcore.base_p) v(xosc.xcore.base_n) v(xosc.xcore.emit)
quit
.endc
.end
