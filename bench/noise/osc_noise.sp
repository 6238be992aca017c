* truquad-clock oscillator device noise with the tank held at points of its cycle
.include header.spice
.include cells.spice
.include parents.spice
.include codes.spice
.include held.spice
.csparam vdd_level={vdd}

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
ven bias_en 0 {vdd}
vvco vco_en 0 {vdd}
xptat bias_en ib_rx ib_ck ib_fb ib_bb ib_bbc ib_vco ib_buf ib_d1 ib_d2 ib_d3 ib_d4 ib_d5 ib_win ib_winc
+ icp vcm vvar vcc vdd 0 ptat
xmcp icp icp vdd vdd sg13_lv_pmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vtune vctrl vcm 0

* buffer load as in the transient
xbuf tp tn ckp ckn ib_buf vcc 0 vco_buffer
cw_ckp ckp 0 25f
cw_ckn ckn 0 25f

* tank nodes held, their short-circuit noise current sensed
vhp tp 0 dc {vcc} ac 0.5
vhn tn 0 dc {vcc} ac 0.5 180
hsense sense 0 vhp 1
hdiff out sense vhn -1
hsum total sense vhn 1

* bases and tail held at DC only, free at the noise frequencies
vbp hold_bp 0 dc 1.7
vbn hold_bn 0 dc 1.7
ve hold_e 0 dc 0.8
lbp hold_bp xosc.xcore.base_p 10
lbn hold_bn xosc.xcore.base_n 10
le hold_e xosc.xcore.emit 10

* Every operating point of these held levels fails direct Newton and is found by gmin stepping,
* so direct Newton is skipped (noopiter), which took a third to a half off this deck with the
* same results within 1e-8.
.options method=trap itl1=100 noopiter

.control
set wr_singlescale
set wr_vecnames

* the tank alone, core off, differential admittance near resonance
alter vvco dc = 0
alter vbp dc = 0
alter vbn dc = 0
alter ve dc = 0
ac lin 201 8e9 12e9
let yd = (i(vhn) - i(vhp)) / 2
let yreal = real(yd)
let yimag = imag(yd)
wrdata tank_ac.txt yreal yimag
alter vvco dc = $&vdd_level

* core on, one noise run a point of the cycle
setplot const
let index = 0
let plot_number = 1
while index < npoints
  set name = hold_tp_$&index
  let level = $name
  alter vhp dc = $&level
  set name = hold_tn_$&index
  let level = $name
  alter vhn dc = $&level
  set name = hold_bp_$&index
  let level = $name
  alter vbp dc = $&level
  set name = hold_bn_$&index
  let level = $name
  alter vbn dc = $&level
  set name = hold_e_$&index
  let level = $name
  alter ve dc = $&level
  noise v(out) vhp dec 4 1e5 1e11
  set plot_name = noise$&plot_number
  setplot $plot_name
  set file = osc_noise_$&index
  wrdata {$file}.txt onoise_spectrum
  setplot const
  let plot_number = plot_number + 2
  let index = index + 1
end

* The tail current a quarter cycle on, where one side carries it, from the sum of the pair's
* currents. Leeson's check reads it apart from the points that the budget uses.
let index = floor(npoints / 4)
set name = hold_tp_$&index
let level = $name
alter vhp dc = $&level
set name = hold_tn_$&index
let level = $name
alter vhn dc = $&level
set name = hold_bp_$&index
let level = $name
alter vbp dc = $&level
set name = hold_bn_$&index
let level = $name
alter vbn dc = $&level
set name = hold_e_$&index
let level = $name
alter ve dc = $&level
noise v(total) vhp dec 4 1e5 1e11
set plot_name = noise$&plot_number
setplot $plot_name
wrdata osc_noise_tail.txt onoise_spectrum
rusage time
quit
.endc
.end
