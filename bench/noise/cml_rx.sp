* truquad-clock ref_rx, input held at levels across a transition, for .noise
.include header.spice
.include cells.spice
.include levels.spice

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* Every stage takes a noiseless 100 uA PTAT current in place of ptat's. With ptat in the deck
* the operating point failed at slow, and ptat's noise on ib moves the tails in common mode,
* which a differential stage rejects at its crossing.
bib_rx vcc ib_rx i=100u*(temper+273.15)/300.15
bibl0 vcc ibl0 i=100u*(temper+273.15)/300.15
bibl1 vcc ibl1 i=100u*(temper+273.15)/300.15
vrest_p rest_p 0 {vcc-0.1}
vrest_n rest_n 0 {vcc-0.3}

* ref_rx from a noiseless 50 ohm source, loaded by the sampler's clock and a converter
vrx_p src_rxp 0 dc {rx_p_0} ac 1
vrx_n src_rxn 0 dc {rx_n_0}
rrx_p src_rxp refp_rx 50 noisy=0
rrx_n src_rxn refn_rx 50 noisy=0
xrx refp_rx refn_rx rp_rx rn_rx ib_rx vcc 0 ref_rx
xrx_bb rest_p rest_n rp_rx rn_rx bbp_rxl bbn_rxl ibl0 vcc 0 bbpd
xrx_c rp_rx rn_rx clk_rxl ibl1 vcc vdd 0 cml2cmos
cw_rp_rx rp_rx 0 5f
cw_rn_rx rn_rx 0 5f

* latch nodes of the loads, pinned at DC to one decided state
vload_0 hold_load_0 0 dc {vcc}
lload_0 hold_load_0 xrx_bb.mp 10
vload_1 hold_load_1 0 dc {vcc-0.4}
lload_1 hold_load_1 xrx_bb.mn 10
vload_2 hold_load_2 0 dc {vcc}
lload_2 hold_load_2 bbp_rxl 10
vload_3 hold_load_3 0 dc {vcc-0.4}
lload_3 hold_load_3 bbn_rxl 10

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
  set name = rx_p_$&index
  let level = $name
  alter vrx_p dc = $&level
  set name = rx_n_$&index
  let level = $name
  alter vrx_n dc = $&level

  noise v(rp_rx, rn_rx) vrx_p dec 3 1e5 1e11
  set plot_name = noise$&plot_number
  setplot $plot_name
  set file = rx_noise_$&index
  wrdata {$file}.txt onoise_spectrum
  setplot const
  let plot_number = plot_number + 2
  let index = index + 1
end
rusage time
quit
.endc
.end
