* truquad-clock edges of the divider chain, reference path and sampler, driven by the oscillator
.include header.spice
.include cells.spice
.include parents.spice
.include codes.spice
.include chain.spice

* The operating point starts from the end of chain_settle.sp. At fast Newton found no
* operating point from zero, not even with gmin and source stepping.
.include nodesets.spice

* supplies and enables
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
vvco vco_en 0 {vdd}

* reference, 200 mV a side at vcc - 0.4 V, 50 ohm a side, 30 ps edges, its first rising
* edge at tref; phase.spice also gives the stop time
.include phase.spice
vrefp srcp 0 pulse({vcc-0.5} {vcc-0.3} {tref} 30p 30p 1.57n 3.2n)
vrefn srcn 0 pulse({vcc-0.3} {vcc-0.5} {tref} 30p 30p 1.57n 3.2n)
rrefp srcp refp 50
rrefn srcn refn 50

.ic v(tp)={vcc+0.05} v(tn)={vcc-0.05}
* The operating point from the settled nodesets still fails under one set of solver options
* or another as the corner changes, so the budget writes them into options.spice and tries the
* next set where a run finds none.
.options method=trap
.include options.spice

.control
run
rusage time
let tank = v(tp) - v(tn)
set wr_singlescale
set wr_vecnames
wrdata chain_waves.txt tank v(tp) v(tn)
+ v(ckp) v(ckn) v(ip) v(in) v(d2p) v(d2n) v(d3p) v(d3n) v(d4p) v(d4n) v(d5p) v(d5n) v(fbp) v(fbn)
+ v(refp) v(refn) v(rp) v(rn) v(xbb.mp) v(xbb.mn) v(clk_ref) v(clk_fb)
+ v(bbp) v(bbn) v(xd1.sp) v(xd1.sn) v(xd1.dmp) v(xd1.dmn) v(xd1.dsp) v(xd1.dsn)
+ v(xd2.mp) v(xd2.mn) v(xd3.mp) v(xd3.mn) v(xd4.mp) v(xd4.mn) v(xd5.mp) v(xd5.mn)
quit
.endc
.end
