* truquad-clock clk_fb converter, input held at levels across a transition, for .noise
.include header.spice
.include cells.spice
.include levels.spice

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* The converter takes a noiseless 100 uA PTAT current in place of ptat's, as every CML deck
* does.
bib_fb vcc ib_fb i=100u*(temper+273.15)/300.15

* clk_fb converter; an inverter stands for the flip-flop clock pin, whose latch has no
* operating point that Newton finds with the clock held part-way
vcfb_p fbp_c 0 dc {cfb_p_0} ac 1
vcfb_n fbn_c 0 dc {cfb_n_0}
xcfb fbp_c fbn_c clk_cf ib_fb vcc vdd 0 cml2cmos
xcfb_load qcf clk_cf vdd 0 sg13g2_inv_2
cw_clk_cf clk_cf 0 5f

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
  set name = cfb_p_$&index
  let level = $name
  alter vcfb_p dc = $&level
  set name = cfb_n_$&index
  let level = $name
  alter vcfb_n dc = $&level

  noise v(clk_cf) vcfb_p dec 3 1e5 1e11
  set plot_name = noise$&plot_number
  setplot $plot_name
  set file = cfb_noise_$&index
  wrdata {$file}.txt onoise_spectrum
  setplot const
  let plot_number = plot_number + 2
  let index = index + 1
end
rusage time
quit
.endc
.end
