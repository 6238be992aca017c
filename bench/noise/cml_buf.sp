* truquad-clock oscillator buffer loaded by D1, input held at levels across a transition, for .noise
.include header.spice
.include cells.spice
.include levels.spice

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* Every stage takes a noiseless 100 uA PTAT current in place of ptat's. With ptat in the deck
* the operating point failed at slow, and ptat's noise on ib moves the tails in common mode,
* which a differential stage rejects at its crossing.
bib_buf vcc ib_buf i=100u*(temper+273.15)/300.15
bibl0 vcc ibl0 i=100u*(temper+273.15)/300.15

* oscillator buffer from the tank levels, loaded by D1
vbuf_p tp_b 0 dc {buf_p_0} ac 1
vbuf_n tn_b 0 dc {buf_n_0}
xbuf tp_b tn_b ckp_b ckn_b ib_buf vcc 0 vco_buffer
xbuf_d1 ckp_b ckn_b ip_b in_b qp_b qn_b d2p_b d2n_b ibl0 vcc 0 div2_iq
cw_ckp_b ckp_b 0 5f
cw_ckn_b ckn_b 0 5f

* latch nodes of the load, pinned at DC to one decided state
vload_0 hold_load_0 0 dc {vcc}
lload_0 hold_load_0 d2p_b 10
vload_1 hold_load_1 0 dc {vcc-0.4}
lload_1 hold_load_1 d2n_b 10
vload_2 hold_load_2 0 dc {vcc-0.4}
lload_2 hold_load_2 xbuf_d1.sp 10
vload_3 hold_load_3 0 dc {vcc}
lload_3 hold_load_3 xbuf_d1.sn 10
vload_4 hold_load_4 0 dc {vcc}
lload_4 hold_load_4 xbuf_d1.dmp 10
vload_5 hold_load_5 0 dc {vcc-0.4}
lload_5 hold_load_5 xbuf_d1.dmn 10
vload_6 hold_load_6 0 dc {vcc-0.4}
lload_6 hold_load_6 xbuf_d1.dsp 10
vload_7 hold_load_7 0 dc {vcc}
lload_7 hold_load_7 xbuf_d1.dsn 10

* Every operating point of these held levels fails direct Newton and is found by gmin stepping,
* so Newton's limit goes back to ngspice's 100 from the header's 1000, which cut this deck to a
* third of its CPU with the same results.
.options method=trap itl1=100

.control
set wr_singlescale
set wr_vecnames
setplot const
let index = 0
let plot_number = 1
while index < nlevels

  * input at its level
  set name = buf_p_$&index
  let level = $name
  alter vbuf_p dc = $&level
  set name = buf_n_$&index
  let level = $name
  alter vbuf_n dc = $&level

  noise v(ckp_b, ckn_b) vbuf_p dec 3 1e5 1e11
  set plot_name = noise$&plot_number
  setplot $plot_name
  set file = buf_noise_$&index
  wrdata {$file}.txt onoise_spectrum
  setplot const
  let plot_number = plot_number + 2
  let index = index + 1
end
rusage time
quit
.endc
.end
