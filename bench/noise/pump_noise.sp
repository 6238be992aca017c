* truquad-clock pump, resistor, vctrl and vvar noise across the varactor, idle and with both sources on
.include header.spice
.include cells.spice

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
xptat bias_en ib_rx ib_ck ib_fb ib_bb ib_bbc ib_vco ib_buf ib_d1 ib_d2 ib_d3 ib_d4 ib_d5 ib_win ib_winc
+ icp vcm vvar vcc vdd 0 ptat
rb_rx ib_rx 0 10k
rb_ck ib_ck 0 10k
rb_fb ib_fb 0 10k
rb_bb ib_bb 0 10k
rb_bbc ib_bbc 0 10k
rb_vco ib_vco 0 10k
rb_buf ib_buf 0 10k
rb_d1 ib_d1 0 10k
rb_d2 ib_d2 0 10k
rb_d3 ib_d3 0 10k
rb_d4 ib_d4 0 10k
rb_d5 ib_d5 0 10k
rb_win ib_win 0 10k
rb_winc ib_winc 0 10k

.csparam vdd_level={vdd}

* pump inputs held as the PFD leaves them: both low, or both high during the reset pulse
vup up 0 dc 0 ac 1
vdn dn 0 dc 0
xcp up dn vctrl vcm icp vdd 0 cp

* the varactor loads vctrl, its tank side held at vcc
xvar vcc vcc vctrl vvar 0 varactor

* The varactors see vctrl against their gates, which sit on vvar through 40 kohm, so the noise
* is read across them: vctrl less the mean of the two gates.
egate_p gate_half 0 xvar.gate_p 0 0.5
egate_n gate_mean gate_half xvar.gate_n 0 0.5

.options method=trap

.control
set wr_singlescale
set wr_vecnames
set filetype=ascii

* every device's sources are kept, so the budget can chop the pump's flicker apart
noise v(vctrl, gate_mean) vup dec 10 1e3 1e10 1
setplot noise1
wrdata pump_noise_off.txt onoise_spectrum
write pump_off.raw
setplot const
alter vup dc = $&vdd_level
alter vdn dc = $&vdd_level
noise v(vctrl, gate_mean) vup dec 10 1e3 1e10 1
setplot noise3
wrdata pump_noise_on.txt onoise_spectrum
write pump_on.raw
rusage time
quit
.endc
.end
