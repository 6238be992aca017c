* truquad-clock fine cell admittance at the oscillator frequency, switch off and on
.include header.spice
.include cells.spice
.include frequency.spice

vdd vdd 0 {vdd}
.csparam vdd_level={vdd}

* the cell between the divided nodes, which rest at 0 V through the bank's resistors
vfp fp 0 dc 0 ac 0.5
vfn fn 0 dc 0 ac 0.5 180
vsd vsd 0 dc {vdd/3}
vgate f 0 dc 0
xcell fp fn f vsd 0 fine_cell

.control
set wr_singlescale
set wr_vecnames
ac lin 1 $&f0 $&f0
let yd = (i(vfn) - i(vfp)) / 2
let yreal = real(yd)
let yimag = imag(yd)
wrdata cell_off.txt yreal yimag
alter vgate dc = $&vdd_level
ac lin 1 $&f0 $&f0
let yd = (i(vfn) - i(vfp)) / 2
let yreal = real(yd)
let yimag = imag(yd)
wrdata cell_on.txt yreal yimag
quit
.endc
.end
