* truquad-clock sampler, inputs held at levels across a transition, for .noise
.include header.spice
.include cells.spice
.include levels.spice

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* Every stage takes a noiseless 100 uA PTAT current in place of ptat's. With ptat in the deck
* the operating point failed at slow, and ptat's noise on ib moves the tails in common mode,
* which a differential stage rejects at its crossing.
bib_bb vcc ib_bb i=100u*(temper+273.15)/300.15
bibl3 vcc ibl3 i=100u*(temper+273.15)/300.15

* sampler, master tracking, data held, loaded by the bb converter
vbb_p fbp_bb 0 dc {bb_p_0} ac 1
vbb_n fbn_bb 0 dc {bb_n_0}
vbbc_p ckp_bb 0 dc {bb_clock_p}
vbbc_n ckn_bb 0 dc {bb_clock_n}
xbb fbp_bb fbn_bb ckp_bb ckn_bb qp_bb qn_bb ib_bb vcc 0 bbpd
xbb_c qp_bb qn_bb bb_bb ibl3 vcc vdd 0 cml2cmos
cw_qp_bb qp_bb 0 5f
cw_qn_bb qn_bb 0 5f

* latch nodes of the stages under test, pinned at DC to their state in the transient
* and free at the noise frequencies
vpin_bb_mp hold_bb_mp 0 dc {pin_bb_mp_0}
lpin_bb_mp hold_bb_mp xbb.mp 10
vpin_bb_mn hold_bb_mn 0 dc {pin_bb_mn_0}
lpin_bb_mn hold_bb_mn xbb.mn 10
vpin_bb_qp hold_bb_qp 0 dc {pin_bb_qp_0}
lpin_bb_qp hold_bb_qp qp_bb 10
vpin_bb_qn hold_bb_qn 0 dc {pin_bb_qn_0}
lpin_bb_qn hold_bb_qn qn_bb 10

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
  foreach block bb
    set name = {$block}_p_$&index
    let level = $name
    alter v{$block}_p dc = $&level
    set name = {$block}_n_$&index
    let level = $name
    alter v{$block}_n dc = $&level
  end

  * latch nodes at their state for this level
  foreach pin bb_mp bb_mn bb_qp bb_qn
    set name = pin_{$pin}_$&index
    let level = $name
    alter vpin_{$pin} dc = $&level
  end

  * one noise run an output
  let output = 0
  foreach run bb
    if output = 0
      noise v(xbb.mp, xbb.mn) vbb_p dec 3 1e5 1e11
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
