* truquad-clock D5 with the sampler and the clk_fb converter as load, input held at levels, for .noise
.include header.spice
.include cells.spice
.include levels.spice

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
vrest_p rest_p 0 {vcc-0.1}
vrest_n rest_n 0 {vcc-0.3}

* Every stage takes a noiseless 100 uA PTAT current in place of ptat's. With ptat in the deck
* the operating point failed at slow, and ptat's noise on ib moves the tails in common mode,
* which a differential stage rejects at its crossing.
bib_d5 vcc ib_d5 i=100u*(temper+273.15)/300.15
bibl0 vcc ibl0 i=100u*(temper+273.15)/300.15
bibl1 vcc ibl1 i=100u*(temper+273.15)/300.15

* D5, loaded by the sampler and the clk_fb converter
* The master latch nets keep the names of the latch nodes inside the divider (xd5.mp and
* xd5.mn), because the pins below name them so.
vd5_p d5p_5 0 dc {d5_p_0} ac 1
vd5_n d5n_5 0 dc {d5_n_0}
xd5 d5p_5 d5n_5 fbp_5 fbn_5 xd5.mp xd5.mn ib_d5 vcc 0 div2 nx=2
xd5_bb fbp_5 fbn_5 rest_p rest_n bbp_5 bbn_5 ibl0 vcc 0 bbpd
xd5_c fbp_5 fbn_5 clk_fb_5 ibl1 vcc vdd 0 cml2cmos
cw_fbp_5 fbp_5 0 5f
cw_fbn_5 fbn_5 0 5f

* latch nodes of the stage under test, pinned at DC to their state in the transient
* and free at the noise frequencies
vpin_d5_mp hold_d5_mp 0 dc {pin_d5_mp_0}
lpin_d5_mp hold_d5_mp xd5.mp 10
vpin_d5_mn hold_d5_mn 0 dc {pin_d5_mn_0}
lpin_d5_mn hold_d5_mn xd5.mn 10
vpin_d5_op hold_d5_op 0 dc {pin_d5_op_0}
lpin_d5_op hold_d5_op fbp_5 10
vpin_d5_on hold_d5_on 0 dc {pin_d5_on_0}
lpin_d5_on hold_d5_on fbn_5 10

* latch nodes of the sampler, pinned at DC to one decided state
vload_0 hold_load_0 0 dc {vcc}
lload_0 hold_load_0 xd5_bb.mp 10
vload_1 hold_load_1 0 dc {vcc-0.4}
lload_1 hold_load_1 xd5_bb.mn 10
vload_2 hold_load_2 0 dc {vcc}
lload_2 hold_load_2 bbp_5 10
vload_3 hold_load_3 0 dc {vcc-0.4}
lload_3 hold_load_3 bbn_5 10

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
  set name = d5_p_$&index
  let level = $name
  alter vd5_p dc = $&level
  set name = d5_n_$&index
  let level = $name
  alter vd5_n dc = $&level

  * latch nodes at their state for this level
  foreach pin d5_mp d5_mn d5_op d5_on
    set name = pin_{$pin}_$&index
    let level = $name
    alter vpin_{$pin} dc = $&level
  end

  noise v(fbp_5, fbn_5) vd5_p dec 3 1e5 1e11
  set plot_name = noise$&plot_number
  setplot $plot_name
  set file = d5_noise_$&index
  wrdata {$file}.txt onoise_spectrum
  setplot const
  let plot_number = plot_number + 2
  let index = index + 1
end
rusage time
quit
.endc
.end
