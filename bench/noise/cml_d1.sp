* truquad-clock D1 with its I and Q loads and D2, input held at levels across a transition, for .noise
.include header.spice
.include cells.spice
.include levels.spice

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* Every stage takes a noiseless 100 uA PTAT current in place of ptat's. With ptat in the deck
* the operating point failed at slow, and ptat's noise on ib moves the tails in common mode,
* which a differential stage rejects at its crossing.
bib_d1 vcc ib_d1 i=100u*(temper+273.15)/300.15
bibl0 vcc ibl0 i=100u*(temper+273.15)/300.15

* D1 with its I and Q loads and D2
* The master latch nets keep the names of the latch nodes inside D2 (xd1_d2.mp and
* so on), because the pins below name them so.
vd1_p ckp_1 0 dc {d1_p_0} ac 1
vd1_n ckn_1 0 dc {d1_n_0}
xd1 ckp_1 ckn_1 ip_1 in_1 qp_1 qn_1 d2p_1 d2n_1 ib_d1 vcc 0 div2_iq
xd1_d2 d2p_1 d2n_1 d3p_1 d3n_1 xd1_d2.mp xd1_d2.mn ibl0 vcc 0 div2 nx=4
cl_ip_1 ip_1 0 100f
cl_in_1 in_1 0 100f
cl_qp_1 qp_1 0 100f
cl_qn_1 qn_1 0 100f
cw_d2p_1 d2p_1 0 5f
cw_d2n_1 d2n_1 0 5f

* latch nodes of the stage under test, pinned at DC to their state in the transient
* and free at the noise frequencies
vpin_d1_mp hold_d1_mp 0 dc {pin_d1_mp_0}
lpin_d1_mp hold_d1_mp d2p_1 10
vpin_d1_mn hold_d1_mn 0 dc {pin_d1_mn_0}
lpin_d1_mn hold_d1_mn d2n_1 10
vpin_d1_sp hold_d1_sp 0 dc {pin_d1_sp_0}
lpin_d1_sp hold_d1_sp xd1.sp 10
vpin_d1_sn hold_d1_sn 0 dc {pin_d1_sn_0}
lpin_d1_sn hold_d1_sn xd1.sn 10
vpin_d1_dmp hold_d1_dmp 0 dc {pin_d1_dmp_0}
lpin_d1_dmp hold_d1_dmp xd1.dmp 10
vpin_d1_dmn hold_d1_dmn 0 dc {pin_d1_dmn_0}
lpin_d1_dmn hold_d1_dmn xd1.dmn 10
vpin_d1_dsp hold_d1_dsp 0 dc {pin_d1_dsp_0}
lpin_d1_dsp hold_d1_dsp xd1.dsp 10
vpin_d1_dsn hold_d1_dsn 0 dc {pin_d1_dsn_0}
lpin_d1_dsn hold_d1_dsn xd1.dsn 10

* latch nodes of D2, pinned at DC to one decided state
vload_0 hold_load_0 0 dc {vcc}
lload_0 hold_load_0 xd1_d2.mp 10
vload_1 hold_load_1 0 dc {vcc-0.4}
lload_1 hold_load_1 xd1_d2.mn 10
vload_2 hold_load_2 0 dc {vcc-0.4}
lload_2 hold_load_2 d3p_1 10
vload_3 hold_load_3 0 dc {vcc}
lload_3 hold_load_3 d3n_1 10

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
  set name = d1_p_$&index
  let level = $name
  alter vd1_p dc = $&level
  set name = d1_n_$&index
  let level = $name
  alter vd1_n dc = $&level

  * latch nodes at their state for this level
  foreach pin d1_mp d1_mn d1_sp d1_sn d1_dmp d1_dmn d1_dsp d1_dsn
    set name = pin_{$pin}_$&index
    let level = $name
    alter vpin_{$pin} dc = $&level
  end

  * one noise run an output, I and D2's input
  let output = 0
  foreach run d1i d1
    if output = 0
      noise v(ip_1, in_1) vd1_p dec 3 1e5 1e11
    end
    if output = 1
      noise v(d2p_1, d2n_1) vd1_p dec 3 1e5 1e11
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
