* truquad-clock clk_ref converter, input held at levels across a transition, for .noise
.include header.spice
.include cells.spice
.include levels.spice

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* The converter takes a noiseless 100 uA PTAT current in place of ptat's, as every CML deck
* does.
bib_ck vcc ib_ck i=100u*(temper+273.15)/300.15

* clk_ref converter; an inverter stands for the flip-flop clock pin, whose latch has no
* operating point that Newton finds with the clock held part-way
vcref_p rp_cr 0 dc {cref_p_0} ac 1
vcref_n rn_cr 0 dc {cref_n_0}
xcref rp_cr rn_cr clk_cr ib_ck vcc vdd 0 cml2cmos
xcref_load qcr clk_cr vdd 0 sg13g2_inv_2
cw_clk_cr clk_cr 0 5f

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
  set name = cref_p_$&index
  let level = $name
  alter vcref_p dc = $&level
  set name = cref_n_$&index
  let level = $name
  alter vcref_n dc = $&level

  noise v(clk_cr) vcref_p dec 3 1e5 1e11
  set plot_name = noise$&plot_number
  setplot $plot_name
  set file = cref_noise_$&index
  wrdata {$file}.txt onoise_spectrum
  setplot const
  let plot_number = plot_number + 2
  let index = index + 1
end
rusage time
quit
.endc
.end
