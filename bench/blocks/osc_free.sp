* Free-running oscillator at fixed bank codes
.param coarse = 64
.param fine = 32
.param vctrl_set = 0.6
.param vvar_set = 1.3
.param tstep = 2p

.include header.spice
.include cells.spice

* supplies and bias
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}
iib 0 ib 100u
ven vco_en 0 {vdd}
vctrl vctrl 0 {vctrl_set}
vvar vvar 0 {vvar_set}

* coarse code, binary
vc0 c0 0 {(floor(coarse/1) - 2*floor(coarse/2)) * vdd}
vc1 c1 0 {(floor(coarse/2) - 2*floor(coarse/4)) * vdd}
vc2 c2 0 {(floor(coarse/4) - 2*floor(coarse/8)) * vdd}
vc3 c3 0 {(floor(coarse/8) - 2*floor(coarse/16)) * vdd}
vc4 c4 0 {(floor(coarse/16) - 2*floor(coarse/32)) * vdd}
vc5 c5 0 {(floor(coarse/32) - 2*floor(coarse/64)) * vdd}
vc6 c6 0 {(floor(coarse/64) - 2*floor(coarse/128)) * vdd}

* fine code, thermometer
vf0 f0 0 {(0 < fine) ? vdd : 0}
vf1 f1 0 {(1 < fine) ? vdd : 0}
vf2 f2 0 {(2 < fine) ? vdd : 0}
vf3 f3 0 {(3 < fine) ? vdd : 0}
vf4 f4 0 {(4 < fine) ? vdd : 0}
vf5 f5 0 {(5 < fine) ? vdd : 0}
vf6 f6 0 {(6 < fine) ? vdd : 0}
vf7 f7 0 {(7 < fine) ? vdd : 0}
vf8 f8 0 {(8 < fine) ? vdd : 0}
vf9 f9 0 {(9 < fine) ? vdd : 0}
vf10 f10 0 {(10 < fine) ? vdd : 0}
vf11 f11 0 {(11 < fine) ? vdd : 0}
vf12 f12 0 {(12 < fine) ? vdd : 0}
vf13 f13 0 {(13 < fine) ? vdd : 0}
vf14 f14 0 {(14 < fine) ? vdd : 0}
vf15 f15 0 {(15 < fine) ? vdd : 0}
vf16 f16 0 {(16 < fine) ? vdd : 0}
vf17 f17 0 {(17 < fine) ? vdd : 0}
vf18 f18 0 {(18 < fine) ? vdd : 0}
vf19 f19 0 {(19 < fine) ? vdd : 0}
vf20 f20 0 {(20 < fine) ? vdd : 0}
vf21 f21 0 {(21 < fine) ? vdd : 0}
vf22 f22 0 {(22 < fine) ? vdd : 0}
vf23 f23 0 {(23 < fine) ? vdd : 0}
vf24 f24 0 {(24 < fine) ? vdd : 0}
vf25 f25 0 {(25 < fine) ? vdd : 0}
vf26 f26 0 {(26 < fine) ? vdd : 0}
vf27 f27 0 {(27 < fine) ? vdd : 0}
vf28 f28 0 {(28 < fine) ? vdd : 0}
vf29 f29 0 {(29 < fine) ? vdd : 0}
vf30 f30 0 {(30 < fine) ? vdd : 0}
vf31 f31 0 {(31 < fine) ? vdd : 0}
vf32 f32 0 {(32 < fine) ? vdd : 0}
vf33 f33 0 {(33 < fine) ? vdd : 0}
vf34 f34 0 {(34 < fine) ? vdd : 0}
vf35 f35 0 {(35 < fine) ? vdd : 0}
vf36 f36 0 {(36 < fine) ? vdd : 0}
vf37 f37 0 {(37 < fine) ? vdd : 0}
vf38 f38 0 {(38 < fine) ? vdd : 0}
vf39 f39 0 {(39 < fine) ? vdd : 0}
vf40 f40 0 {(40 < fine) ? vdd : 0}
vf41 f41 0 {(41 < fine) ? vdd : 0}
vf42 f42 0 {(42 < fine) ? vdd : 0}
vf43 f43 0 {(43 < fine) ? vdd : 0}
vf44 f44 0 {(44 < fine) ? vdd : 0}
vf45 f45 0 {(45 < fine) ? vdd : 0}
vf46 f46 0 {(46 < fine) ? vdd : 0}
vf47 f47 0 {(47 < fine) ? vdd : 0}
vf48 f48 0 {(48 < fine) ? vdd : 0}
vf49 f49 0 {(49 < fine) ? vdd : 0}
vf50 f50 0 {(50 < fine) ? vdd : 0}
vf51 f51 0 {(51 < fine) ? vdd : 0}
vf52 f52 0 {(52 < fine) ? vdd : 0}
vf53 f53 0 {(53 < fine) ? vdd : 0}
vf54 f54 0 {(54 < fine) ? vdd : 0}
vf55 f55 0 {(55 < fine) ? vdd : 0}
vf56 f56 0 {(56 < fine) ? vdd : 0}
vf57 f57 0 {(57 < fine) ? vdd : 0}
vf58 f58 0 {(58 < fine) ? vdd : 0}
vf59 f59 0 {(59 < fine) ? vdd : 0}
vf60 f60 0 {(60 < fine) ? vdd : 0}
vf61 f61 0 {(61 < fine) ? vdd : 0}
vf62 f62 0 {(62 < fine) ? vdd : 0}
vf63 f63 0 {(63 < fine) ? vdd : 0}
vf64 f64 0 {(64 < fine) ? vdd : 0}
vf65 f65 0 {(65 < fine) ? vdd : 0}
vf66 f66 0 {(66 < fine) ? vdd : 0}
vf67 f67 0 {(67 < fine) ? vdd : 0}
vf68 f68 0 {(68 < fine) ? vdd : 0}
vf69 f69 0 {(69 < fine) ? vdd : 0}
vf70 f70 0 {(70 < fine) ? vdd : 0}
vf71 f71 0 {(71 < fine) ? vdd : 0}
vf72 f72 0 {(72 < fine) ? vdd : 0}
vf73 f73 0 {(73 < fine) ? vdd : 0}
vf74 f74 0 {(74 < fine) ? vdd : 0}
vf75 f75 0 {(75 < fine) ? vdd : 0}
vf76 f76 0 {(76 < fine) ? vdd : 0}
vf77 f77 0 {(77 < fine) ? vdd : 0}
vf78 f78 0 {(78 < fine) ? vdd : 0}
vf79 f79 0 {(79 < fine) ? vdd : 0}

* oscillator, with 20 fF per side standing in for the buffer input
xosc tp tn c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76 f77 f78 f79
+ vctrl vvar ib vco_en vcc vdd 0 oscillator
cload_p tp 0 20f
cload_n tn 0 20f

* A 20 mV differential kick starts the tank.
.ic v(tp)={vcc+0.01} v(tn)={vcc-0.01}

* Trapezoidal steps pull a 10 GHz tank down by about 13 MHz at 2 ps and 0.8 MHz at 0.5 ps,
* so every frequency quoted from this deck names its step.
.options method=trap
.tran {tstep} 12n 0 {tstep}

.control
save all @q.xosc.xcore.xq_p.qnpn13g2[ic]
run

* frequency over 30 cycles after 8 ns
meas tran t_first when v(tp)=v(tn) rise=1 td=8n
meas tran t_last when v(tp)=v(tn) rise=31 td=8n
let freq_ghz = 30 / (t_last - t_first) / 1e9

* swing and supply
let vdiff = v(tp) - v(tn)
meas tran swing_v max vdiff from=8n to=12n
meas tran icc avg i(vcc) from=8n to=12n
let icc_ma = -icc * 1e3

* device limits
let vce_p = v(tp) - v(xosc.xcore.emit)
let vbe_p = v(xosc.xcore.base_p) - v(xosc.xcore.emit)
meas tran vce_max max vce_p from=8n to=12n
meas tran vbe_min min vbe_p from=8n to=12n
meas tran ic_max max @q.xosc.xcore.xq_p.qnpn13g2[ic] from=8n to=12n
meas tran switch_max max v(xosc.xcoarse.a6) from=8n to=12n
meas tran switch_min min v(xosc.xcoarse.a6) from=8n to=12n

echo freq_ghz = $&freq_ghz
echo swing_v = $&swing_v
echo icc_ma = $&icc_ma
rusage totaltime
.endc
.end
