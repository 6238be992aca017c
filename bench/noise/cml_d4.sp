* truquad-clock D4 loaded by D5, input held at levels across a transition, for .noise
.include header.spice
.include cells.spice
.include levels.spice

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* Every stage takes a noiseless 100 uA PTAT current in place of ptat's. With ptat in the deck
* the operating point failed at slow, and ptat's noise on ib moves the tails in common mode,
* which a differential stage rejects at its crossing.
bib_d4 vcc ib_d4 i=100u*(temper+273.15)/300.15
bibl8 vcc ibl8 i=100u*(temper+273.15)/300.15

* D4, loaded by D5
* The master latch nets keep the names of the latch nodes inside each divider (xd4.mp and
* so on), because the pins below name them so.
vd4_p d4p_4 0 dc {d4_p_0} ac 1
vd4_n d4n_4 0 dc {d4_n_0}
xd4 d4p_4 d4n_4 d5p_4 d5n_4 xd4.mp xd4.mn ib_d4 vcc 0 div2 nx=2
xd4_d5 d5p_4 d5n_4 fbp_4 fbn_4 xd4_d5.mp xd4_d5.mn ibl8 vcc 0 div2 nx=2
cw_d5p_4 d5p_4 0 5f
cw_d5n_4 d5n_4 0 5f

* latch nodes of the stage under test, pinned at DC to their state in the transient
* and free at the noise frequencies
vpin_d4_mp hold_d4_mp 0 dc {pin_d4_mp_0}
lpin_d4_mp hold_d4_mp xd4.mp 10
vpin_d4_mn hold_d4_mn 0 dc {pin_d4_mn_0}
lpin_d4_mn hold_d4_mn xd4.mn 10
vpin_d4_op hold_d4_op 0 dc {pin_d4_op_0}
lpin_d4_op hold_d4_op d5p_4 10
vpin_d4_on hold_d4_on 0 dc {pin_d4_on_0}
lpin_d4_on hold_d4_on d5n_4 10

* latch nodes of the load, pinned at DC to one decided state
vload_0 hold_load_0 0 dc {vcc}
lload_0 hold_load_0 xd4_d5.mp 10
vload_1 hold_load_1 0 dc {vcc-0.4}
lload_1 hold_load_1 xd4_d5.mn 10
vload_2 hold_load_2 0 dc {vcc-0.4}
lload_2 hold_load_2 fbp_4 10
vload_3 hold_load_3 0 dc {vcc}
lload_3 hold_load_3 fbn_4 10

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
  set name = d4_p_$&index
  let level = $name
  alter vd4_p dc = $&level
  set name = d4_n_$&index
  let level = $name
  alter vd4_n dc = $&level

  * latch nodes at their state for this level
  foreach pin d4_mp d4_mn d4_op d4_on
    set name = pin_{$pin}_$&index
    let level = $name
    alter vpin_{$pin} dc = $&level
  end

  noise v(d5p_4, d5n_4) vd4_p dec 3 1e5 1e11
  set plot_name = noise$&plot_number
  setplot $plot_name
  set file = d4_noise_$&index
  wrdata {$file}.txt onoise_spectrum
  setplot const
  let plot_number = plot_number + 2
  let index = index + 1
end
rusage time
quit
.endc
.end
