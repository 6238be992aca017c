* truquad-clock ref_rx and the clk_ref converter, inputs held at levels across a transition, for .noise
.include header.spice
.include cells.spice
.include levels.spice

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* Every stage takes a noiseless 100 uA PTAT current in place of ptat's. With ptat in the deck
* the operating point failed at slow, and ptat's noise on ib moves the tails in common mode,
* which a differential stage rejects at its crossing.
bib_ck vcc ib_ck i=100u*(temper+273.15)/300.15
bib_rx vcc ib_rx i=100u*(temper+273.15)/300.15
bibl1 vcc ibl1 i=100u*(temper+273.15)/300.15
bibl2 vcc ibl2 i=100u*(temper+273.15)/300.15
vrest_p rest_p 0 {vcc-0.1}
vrest_n rest_n 0 {vcc-0.3}

* ref_rx from a noiseless 50 ohm source, loaded by the sampler's clock and a converter
vrx_p src_rxp 0 dc {rx_p_0} ac 1
vrx_n src_rxn 0 dc {rx_n_0}
rrx_p src_rxp refp_rx 50 noisy=0
rrx_n src_rxn refn_rx 50 noisy=0
xrx refp_rx refn_rx rp_rx rn_rx ib_rx vcc 0 ref_rx
xrx_bb rest_p rest_n rp_rx rn_rx bbp_rxl bbn_rxl ibl1 vcc 0 bbpd
xrx_c rp_rx rn_rx clk_rxl ibl2 vcc vdd 0 cml2cmos
cw_rp_rx rp_rx 0 5f
cw_rn_rx rn_rx 0 5f

* clk_ref converter; an inverter stands for the flip-flop clock pin, whose latch has no
* operating point that Newton finds with the clock held part-way
vcref_p rp_cr 0 dc {cref_p_0} ac 1
vcref_n rn_cr 0 dc {cref_n_0}
xcref rp_cr rn_cr clk_cr ib_ck vcc vdd 0 cml2cmos
xcref_load qcr clk_cr vdd 0 sg13g2_inv_2
cw_clk_cr clk_cr 0 5f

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

  * every stage at its level
  foreach block rx cref
    set name = {$block}_p_$&index
    let level = $name
    alter v{$block}_p dc = $&level
    set name = {$block}_n_$&index
    let level = $name
    alter v{$block}_n dc = $&level
  end

  * one noise run an output
  let output = 0
  foreach run rx cref
    if output = 0
      noise v(rp_rx, rn_rx) vrx_p dec 3 1e5 1e11
    end
    if output = 1
      noise v(clk_cr) vcref_p dec 3 1e5 1e11
    end
    set plot_name = noise$&plot_number
    setplot $plot_name
    set file = {$run}_noise_$&index
    wrdata {$file}.txt onoise_spectrum
    setplot const
    let plot_number = plot_number + 2
    let output = output + 1
  end
  let index = index + 1
end
rusage time
quit
.endc
.end
