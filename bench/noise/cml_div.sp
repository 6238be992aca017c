* truquad-clock D2 to D5 and the clk_fb converter, inputs held at levels across a transition, for .noise
.include header.spice
.include cells.spice
.include levels.spice

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* Every stage takes a noiseless 100 uA PTAT current in place of ptat's. With ptat in the deck
* the operating point failed at slow, and ptat's noise on ib moves the tails in common mode,
* which a differential stage rejects at its crossing.
bib_d2 vcc ib_d2 i=100u*(temper+273.15)/300.15
bib_d3 vcc ib_d3 i=100u*(temper+273.15)/300.15
bib_d4 vcc ib_d4 i=100u*(temper+273.15)/300.15
bib_d5 vcc ib_d5 i=100u*(temper+273.15)/300.15
bib_fb vcc ib_fb i=100u*(temper+273.15)/300.15
bibl6 vcc ibl6 i=100u*(temper+273.15)/300.15
bibl7 vcc ibl7 i=100u*(temper+273.15)/300.15
bibl8 vcc ibl8 i=100u*(temper+273.15)/300.15
bibl9 vcc ibl9 i=100u*(temper+273.15)/300.15
bibl10 vcc ibl10 i=100u*(temper+273.15)/300.15
vrest_p rest_p 0 {vcc-0.1}
vrest_n rest_n 0 {vcc-0.3}

* D2 to D5, each loaded by the next
* The master latch nets keep the names of the latch nodes inside each divider (xd2.mp and
* so on), because the pins below name them so.
vd2_p d2p_2 0 dc {d2_p_0} ac 1
vd2_n d2n_2 0 dc {d2_n_0}
xd2 d2p_2 d2n_2 d3p_2 d3n_2 xd2.mp xd2.mn ib_d2 vcc 0 div2 nx=4
xd2_d3 d3p_2 d3n_2 d4p_2 d4n_2 xd2_d3.mp xd2_d3.mn ibl6 vcc 0 div2 nx=3
cw_d3p_2 d3p_2 0 5f
cw_d3n_2 d3n_2 0 5f
vd3_p d3p_3 0 dc {d3_p_0} ac 1
vd3_n d3n_3 0 dc {d3_n_0}
xd3 d3p_3 d3n_3 d4p_3 d4n_3 xd3.mp xd3.mn ib_d3 vcc 0 div2 nx=3
xd3_d4 d4p_3 d4n_3 d5p_3 d5n_3 xd3_d4.mp xd3_d4.mn ibl7 vcc 0 div2 nx=2
cw_d4p_3 d4p_3 0 5f
cw_d4n_3 d4n_3 0 5f
vd4_p d4p_4 0 dc {d4_p_0} ac 1
vd4_n d4n_4 0 dc {d4_n_0}
xd4 d4p_4 d4n_4 d5p_4 d5n_4 xd4.mp xd4.mn ib_d4 vcc 0 div2 nx=2
xd4_d5 d5p_4 d5n_4 fbp_4 fbn_4 xd4_d5.mp xd4_d5.mn ibl8 vcc 0 div2 nx=2
cw_d5p_4 d5p_4 0 5f
cw_d5n_4 d5n_4 0 5f
vd5_p d5p_5 0 dc {d5_p_0} ac 1
vd5_n d5n_5 0 dc {d5_n_0}
xd5 d5p_5 d5n_5 fbp_5 fbn_5 xd5.mp xd5.mn ib_d5 vcc 0 div2 nx=2
xd5_bb fbp_5 fbn_5 rest_p rest_n bbp_5 bbn_5 ibl9 vcc 0 bbpd
xd5_c fbp_5 fbn_5 clk_fb_5 ibl10 vcc vdd 0 cml2cmos
cw_fbp_5 fbp_5 0 5f
cw_fbn_5 fbn_5 0 5f

* clk_fb converter, an inverter for the flip-flop clock pin as above
vcfb_p fbp_c 0 dc {cfb_p_0} ac 1
vcfb_n fbn_c 0 dc {cfb_n_0}
xcfb fbp_c fbn_c clk_cf ib_fb vcc vdd 0 cml2cmos
xcfb_load qcf clk_cf vdd 0 sg13g2_inv_2
cw_clk_cf clk_cf 0 5f

* latch nodes of the stages under test, pinned at DC to their state in the transient
* and free at the noise frequencies
vpin_d2_mp hold_d2_mp 0 dc {pin_d2_mp_0}
lpin_d2_mp hold_d2_mp xd2.mp 10
vpin_d2_mn hold_d2_mn 0 dc {pin_d2_mn_0}
lpin_d2_mn hold_d2_mn xd2.mn 10
vpin_d2_op hold_d2_op 0 dc {pin_d2_op_0}
lpin_d2_op hold_d2_op d3p_2 10
vpin_d2_on hold_d2_on 0 dc {pin_d2_on_0}
lpin_d2_on hold_d2_on d3n_2 10
vpin_d3_mp hold_d3_mp 0 dc {pin_d3_mp_0}
lpin_d3_mp hold_d3_mp xd3.mp 10
vpin_d3_mn hold_d3_mn 0 dc {pin_d3_mn_0}
lpin_d3_mn hold_d3_mn xd3.mn 10
vpin_d3_op hold_d3_op 0 dc {pin_d3_op_0}
lpin_d3_op hold_d3_op d4p_3 10
vpin_d3_on hold_d3_on 0 dc {pin_d3_on_0}
lpin_d3_on hold_d3_on d4n_3 10
vpin_d4_mp hold_d4_mp 0 dc {pin_d4_mp_0}
lpin_d4_mp hold_d4_mp xd4.mp 10
vpin_d4_mn hold_d4_mn 0 dc {pin_d4_mn_0}
lpin_d4_mn hold_d4_mn xd4.mn 10
vpin_d4_op hold_d4_op 0 dc {pin_d4_op_0}
lpin_d4_op hold_d4_op d5p_4 10
vpin_d4_on hold_d4_on 0 dc {pin_d4_on_0}
lpin_d4_on hold_d4_on d5n_4 10
vpin_d5_mp hold_d5_mp 0 dc {pin_d5_mp_0}
lpin_d5_mp hold_d5_mp xd5.mp 10
vpin_d5_mn hold_d5_mn 0 dc {pin_d5_mn_0}
lpin_d5_mn hold_d5_mn xd5.mn 10
vpin_d5_op hold_d5_op 0 dc {pin_d5_op_0}
lpin_d5_op hold_d5_op fbp_5 10
vpin_d5_on hold_d5_on 0 dc {pin_d5_on_0}
lpin_d5_on hold_d5_on fbn_5 10

* latch nodes of the loads, pinned at DC to one decided state
vload_16 hold_load_16 0 dc {vcc}
lload_16 hold_load_16 xd2_d3.mp 10
vload_17 hold_load_17 0 dc {vcc-0.4}
lload_17 hold_load_17 xd2_d3.mn 10
vload_18 hold_load_18 0 dc {vcc-0.4}
lload_18 hold_load_18 d4p_2 10
vload_19 hold_load_19 0 dc {vcc}
lload_19 hold_load_19 d4n_2 10
vload_20 hold_load_20 0 dc {vcc}
lload_20 hold_load_20 xd3_d4.mp 10
vload_21 hold_load_21 0 dc {vcc-0.4}
lload_21 hold_load_21 xd3_d4.mn 10
vload_22 hold_load_22 0 dc {vcc-0.4}
lload_22 hold_load_22 d5p_3 10
vload_23 hold_load_23 0 dc {vcc}
lload_23 hold_load_23 d5n_3 10
vload_24 hold_load_24 0 dc {vcc}
lload_24 hold_load_24 xd4_d5.mp 10
vload_25 hold_load_25 0 dc {vcc-0.4}
lload_25 hold_load_25 xd4_d5.mn 10
vload_26 hold_load_26 0 dc {vcc-0.4}
lload_26 hold_load_26 fbp_4 10
vload_27 hold_load_27 0 dc {vcc}
lload_27 hold_load_27 fbn_4 10
vload_28 hold_load_28 0 dc {vcc}
lload_28 hold_load_28 xd5_bb.mp 10
vload_29 hold_load_29 0 dc {vcc-0.4}
lload_29 hold_load_29 xd5_bb.mn 10
vload_30 hold_load_30 0 dc {vcc}
lload_30 hold_load_30 bbp_5 10
vload_31 hold_load_31 0 dc {vcc-0.4}
lload_31 hold_load_31 bbn_5 10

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
  foreach block d2 d3 d4 d5 cfb
    set name = {$block}_p_$&index
    let level = $name
    alter v{$block}_p dc = $&level
    set name = {$block}_n_$&index
    let level = $name
    alter v{$block}_n dc = $&level
  end

  * latch nodes at their state for this level
  foreach pin d2_mp d2_mn d2_op d2_on d3_mp d3_mn d3_op d3_on d4_mp d4_mn d4_op d4_on d5_mp d5_mn d5_op d5_on
    set name = pin_{$pin}_$&index
    let level = $name
    alter vpin_{$pin} dc = $&level
  end

  * one noise run an output
  let output = 0
  foreach run d2 d3 d4 d5 cfb
    if output = 0
      noise v(d3p_2, d3n_2) vd2_p dec 3 1e5 1e11
    end
    if output = 1
      noise v(d4p_3, d4n_3) vd3_p dec 3 1e5 1e11
    end
    if output = 2
      noise v(d5p_4, d5n_4) vd4_p dec 3 1e5 1e11
    end
    if output = 3
      noise v(fbp_5, fbn_5) vd5_p dec 3 1e5 1e11
    end
    if output = 4
      noise v(clk_cf) vcfb_p dec 3 1e5 1e11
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
