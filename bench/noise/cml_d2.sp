* truquad-clock D2 loaded by D3, input held at levels across a transition, for .noise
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
bibl6 vcc ibl6 i=100u*(temper+273.15)/300.15

* D2, loaded by D3
* The master latch nets keep the names of the latch nodes inside each divider (xd2.mp and
* so on), because the pins below name them so.
vd2_p d2p_2 0 dc {d2_p_0} ac 1
vd2_n d2n_2 0 dc {d2_n_0}
xd2 d2p_2 d2n_2 d3p_2 d3n_2 xd2.mp xd2.mn ib_d2 vcc 0 div2 nx=4
xd2_d3 d3p_2 d3n_2 d4p_2 d4n_2 xd2_d3.mp xd2_d3.mn ibl6 vcc 0 div2 nx=3
cw_d3p_2 d3p_2 0 5f
cw_d3n_2 d3n_2 0 5f

* latch nodes of the stage under test, pinned at DC to their state in the transient
* and free at the noise frequencies
vpin_d2_mp hold_d2_mp 0 dc {pin_d2_mp_0}
lpin_d2_mp hold_d2_mp xd2.mp 10
vpin_d2_mn hold_d2_mn 0 dc {pin_d2_mn_0}
lpin_d2_mn hold_d2_mn xd2.mn 10
vpin_d2_op hold_d2_op 0 dc {pin_d2_op_0}
lpin_d2_op hold_d2_op d3p_2 10
vpin_d2_on hold_d2_on 0 dc {pin_d2_on_0}
lpin_d2_on hold_d2_on d3n_2 10

* latch nodes of the load, pinned at DC to one decided state
vload_0 hold_load_0 0 dc {vcc}
lload_0 hold_load_0 xd2_d3.mp 10
vload_1 hold_load_1 0 dc {vcc-0.4}
lload_1 hold_load_1 xd2_d3.mn 10
vload_2 hold_load_2 0 dc {vcc-0.4}
lload_2 hold_load_2 d4p_2 10
vload_3 hold_load_3 0 dc {vcc}
lload_3 hold_load_3 d4n_2 10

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
  set name = d2_p_$&index
  let level = $name
  alter vd2_p dc = $&level
  set name = d2_n_$&index
  let level = $name
  alter vd2_n dc = $&level

  * latch nodes at their state for this level
  foreach pin d2_mp d2_mn d2_op d2_on
    set name = pin_{$pin}_$&index
    let level = $name
    alter vpin_{$pin} dc = $&level
  end

  noise v(d3p_2, d3n_2) vd2_p dec 3 1e5 1e11
  set plot_name = noise$&plot_number
  setplot $plot_name
  set file = d2_noise_$&index
  wrdata {$file}.txt onoise_spectrum
  setplot const
  let plot_number = plot_number + 2
  let index = index + 1
end
rusage time
quit
.endc
.end
