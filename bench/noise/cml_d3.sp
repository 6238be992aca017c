* truquad-clock D3 loaded by D4, input held at levels across a transition, for .noise
.include header.spice
.include cells.spice
.include levels.spice

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* Every stage takes a noiseless 100 uA PTAT current in place of ptat's. With ptat in the deck
* the operating point failed at slow, and ptat's noise on ib moves the tails in common mode,
* which a differential stage rejects at its crossing.
bib_d3 vcc ib_d3 i=100u*(temper+273.15)/300.15
bibl7 vcc ibl7 i=100u*(temper+273.15)/300.15

* D3, loaded by D4
* The master latch nets keep the names of the latch nodes inside each divider (xd3.mp and
* so on), because the pins below name them so.
vd3_p d3p_3 0 dc {d3_p_0} ac 1
vd3_n d3n_3 0 dc {d3_n_0}
xd3 d3p_3 d3n_3 d4p_3 d4n_3 xd3.mp xd3.mn ib_d3 vcc 0 div2 nx=3
xd3_d4 d4p_3 d4n_3 d5p_3 d5n_3 xd3_d4.mp xd3_d4.mn ibl7 vcc 0 div2 nx=2
cw_d4p_3 d4p_3 0 5f
cw_d4n_3 d4n_3 0 5f

* latch nodes of the stage under test, pinned at DC to their state in the transient
* and free at the noise frequencies
vpin_d3_mp hold_d3_mp 0 dc {pin_d3_mp_0}
lpin_d3_mp hold_d3_mp xd3.mp 10
vpin_d3_mn hold_d3_mn 0 dc {pin_d3_mn_0}
lpin_d3_mn hold_d3_mn xd3.mn 10
vpin_d3_op hold_d3_op 0 dc {pin_d3_op_0}
lpin_d3_op hold_d3_op d4p_3 10
vpin_d3_on hold_d3_on 0 dc {pin_d3_on_0}
lpin_d3_on hold_d3_on d4n_3 10

* latch nodes of the load, pinned at DC to one decided state
vload_0 hold_load_0 0 dc {vcc}
lload_0 hold_load_0 xd3_d4.mp 10
vload_1 hold_load_1 0 dc {vcc-0.4}
lload_1 hold_load_1 xd3_d4.mn 10
vload_2 hold_load_2 0 dc {vcc-0.4}
lload_2 hold_load_2 d5p_3 10
vload_3 hold_load_3 0 dc {vcc}
lload_3 hold_load_3 d5n_3 10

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
  set name = d3_p_$&index
  let level = $name
  alter vd3_p dc = $&level
  set name = d3_n_$&index
  let level = $name
  alter vd3_n dc = $&level

  * latch nodes at their state for this level
  foreach pin d3_mp d3_mn d3_op d3_on
    set name = pin_{$pin}_$&index
    let level = $name
    alter vpin_{$pin} dc = $&level
  end

  noise v(d4p_3, d4n_3) vd3_p dec 3 1e5 1e11
  set plot_name = noise$&plot_number
  setplot $plot_name
  set file = d3_noise_$&index
  wrdata {$file}.txt onoise_spectrum
  setplot const
  let plot_number = plot_number + 2
  let index = index + 1
end
rusage time
quit
.endc
.end
