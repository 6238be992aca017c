* truquad-clock chain deck settled from zero, for the operating point of chain_tran.sp
.include header.spice
.include cells.spice
.include parents.spice
.include codes.spice
.include chain.spice

* supplies, enables and the reference's resting levels ramp up from zero together
vcc vcc 0 pwl(0 0 5n {vcc})
vdd vdd 0 pwl(0 0 5n {vdd})
ven bias_en 0 pwl(0 0 5n {vdd})
vvco vco_en 0 pwl(0 0 5n {vdd})
vrefp srcp 0 pwl(0 0 5n {vcc-0.5})
vrefn srcn 0 pwl(0 0 5n {vcc-0.3})
rrefp srcp refp 50
rrefn srcn refn 50

* ptat starts near 25 ns and the dividers' bias is within 2 % by 40 ns. vcm and the
* oscillator's tail are still rising at 60 ns, which Newton then finishes from here.
* With a 2 ns maximum step the converter's npn stopped the run on a timestep too small.
* KLU takes a quarter off the run and moves the nodesets by less than 0.1 uV.
.options method=gear klu
.tran 10p 60n 59.9n 100p uic

.control
set filetype=ascii
run
rusage time
write settle.raw all
quit
.endc
.end
