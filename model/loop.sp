Behavioural loop of truquad-clock
.include header.spice
.param phase0=0 tstart=3.2n warp=0 lockstop=0 tfine=0.1p twin=0 bandlaw=1 history=0
.include model_params.spice
.include tran.spice
.options method=trap

vdd vdd 0 {vdd}

* The co-simulation drives zeros until its first input event, so a short
* high on rst_n makes it load the reset codes at 0.1 ns.
vrst rst_n 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0 5n 0 5.05n {vdd})

* reference clock
.include reference.spice

* logic
.include pll_ctrl_dig.spice
xctrl clk_ref clk_fb bb win rst_n clk_ctrl pfd_en bias_en vco_en locked lol
+ c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76 f77 f78 f79
+ wdone vdd 0 pll_ctrl_dig

* clocks into the digital domain
* The threshold sits 1 uV below mid-rail, so a time point placed exactly on a
* reference crossing already reads high.
aclocks [clk_ref clk_fb pfd_en clk_q] [dref dfb den dq] slicer
.model slicer adc_bridge(in_low={vdd/2-1u} in_high={vdd/2-1u} rise_delay=1p fall_delay=1p)

* PFD
* XSPICE takes no delay below 1 ps, so each path keeps 1 ps per stage and the
* flip-flop or the AND gate carries the rest of tpfd or treset.
ahigh dhigh tiehigh
.model tiehigh d_pullup
aup dhigh dref NULL dreset dup NULL pfdflop
adn dhigh dfb NULL dreset ddn NULL pfdflop
.model pfdflop d_dff(clk_delay={tpfd-1p} reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
aboth [dup ddn] dboth resetdelay
.model resetdelay d_and(rise_delay={treset-3p} fall_delay=1p)
aenable den denb enableinv
.model enableinv d_inverter(rise_delay=1p fall_delay=1p)
areset [dboth denb] dreset resetor
.model resetor d_or(rise_delay=1p fall_delay=1p)

* sampler
* skew is the feedback's lag at the PFD where the sampler balances, and history moves that
* point by +history/2 after a 1 and by -history/2 after a 0, as bbpd's slave holds its last
* decision onto the master. The feedback reaches the flop through one of two delays, picked
* by the last decision. Each path keeps a 1 ps floor, and both gates add 2 ps to the data.
.param skewone={skew+history/2} skewzero={skew-history/2}
.param skewlate={max(max(skewone,skewzero),0)}
askewref dref dref_bb skewref
.model skewref d_buffer(rise_delay={3p+skewlate} fall_delay={3p+skewlate})
askewone dfb dfb_one skewone
.model skewone d_buffer(rise_delay={1p+skewlate-skewone} fall_delay={1p+skewlate-skewone})
askewzero dfb dfb_zero skewzero
.model skewzero d_buffer(rise_delay={1p+skewlate-skewzero} fall_delay={1p+skewlate-skewzero})
alastone [dbb dfb_one] dpick_one gate
alastzero [dbbn dfb_zero] dpick_zero gate
.model gate d_and(rise_delay=1p fall_delay=1p)
alast dbb dbbn lastinv
.model lastinv d_inverter(rise_delay=1p fall_delay=1p)
apick [dpick_one dpick_zero] dfb_bb pick
.model pick d_or(rise_delay=1p fall_delay=1p)
asample dfb_bb dref_bb NULL NULL dbb NULL sampleflop
.model sampleflop d_dff(clk_delay={tbb-1p} reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* phase window
awindow dq dref NULL NULL dwin NULL sampleflop

* back to analog
adrive [dup ddn dbb dwin] [up dn bb win] driver
.model driver dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* pump and filter
npump up dn vctrl pumpmodel
.model pumpmodel filter ipup={ipup} ipdn={ipdn} r={r} cr={cr} vcm={vcm} vdd={vdd}

* bank codes in units, summed as currents into 1 ohm
rfine nfine 0 1
gf0 0 nfine f0 0 {1/vdd}
gf1 0 nfine f1 0 {1/vdd}
gf2 0 nfine f2 0 {1/vdd}
gf3 0 nfine f3 0 {1/vdd}
gf4 0 nfine f4 0 {1/vdd}
gf5 0 nfine f5 0 {1/vdd}
gf6 0 nfine f6 0 {1/vdd}
gf7 0 nfine f7 0 {1/vdd}
gf8 0 nfine f8 0 {1/vdd}
gf9 0 nfine f9 0 {1/vdd}
gf10 0 nfine f10 0 {1/vdd}
gf11 0 nfine f11 0 {1/vdd}
gf12 0 nfine f12 0 {1/vdd}
gf13 0 nfine f13 0 {1/vdd}
gf14 0 nfine f14 0 {1/vdd}
gf15 0 nfine f15 0 {1/vdd}
gf16 0 nfine f16 0 {1/vdd}
gf17 0 nfine f17 0 {1/vdd}
gf18 0 nfine f18 0 {1/vdd}
gf19 0 nfine f19 0 {1/vdd}
gf20 0 nfine f20 0 {1/vdd}
gf21 0 nfine f21 0 {1/vdd}
gf22 0 nfine f22 0 {1/vdd}
gf23 0 nfine f23 0 {1/vdd}
gf24 0 nfine f24 0 {1/vdd}
gf25 0 nfine f25 0 {1/vdd}
gf26 0 nfine f26 0 {1/vdd}
gf27 0 nfine f27 0 {1/vdd}
gf28 0 nfine f28 0 {1/vdd}
gf29 0 nfine f29 0 {1/vdd}
gf30 0 nfine f30 0 {1/vdd}
gf31 0 nfine f31 0 {1/vdd}
gf32 0 nfine f32 0 {1/vdd}
gf33 0 nfine f33 0 {1/vdd}
gf34 0 nfine f34 0 {1/vdd}
gf35 0 nfine f35 0 {1/vdd}
gf36 0 nfine f36 0 {1/vdd}
gf37 0 nfine f37 0 {1/vdd}
gf38 0 nfine f38 0 {1/vdd}
gf39 0 nfine f39 0 {1/vdd}
gf40 0 nfine f40 0 {1/vdd}
gf41 0 nfine f41 0 {1/vdd}
gf42 0 nfine f42 0 {1/vdd}
gf43 0 nfine f43 0 {1/vdd}
gf44 0 nfine f44 0 {1/vdd}
gf45 0 nfine f45 0 {1/vdd}
gf46 0 nfine f46 0 {1/vdd}
gf47 0 nfine f47 0 {1/vdd}
gf48 0 nfine f48 0 {1/vdd}
gf49 0 nfine f49 0 {1/vdd}
gf50 0 nfine f50 0 {1/vdd}
gf51 0 nfine f51 0 {1/vdd}
gf52 0 nfine f52 0 {1/vdd}
gf53 0 nfine f53 0 {1/vdd}
gf54 0 nfine f54 0 {1/vdd}
gf55 0 nfine f55 0 {1/vdd}
gf56 0 nfine f56 0 {1/vdd}
gf57 0 nfine f57 0 {1/vdd}
gf58 0 nfine f58 0 {1/vdd}
gf59 0 nfine f59 0 {1/vdd}
gf60 0 nfine f60 0 {1/vdd}
gf61 0 nfine f61 0 {1/vdd}
gf62 0 nfine f62 0 {1/vdd}
gf63 0 nfine f63 0 {1/vdd}
gf64 0 nfine f64 0 {1/vdd}
gf65 0 nfine f65 0 {1/vdd}
gf66 0 nfine f66 0 {1/vdd}
gf67 0 nfine f67 0 {1/vdd}
gf68 0 nfine f68 0 {1/vdd}
gf69 0 nfine f69 0 {1/vdd}
gf70 0 nfine f70 0 {1/vdd}
gf71 0 nfine f71 0 {1/vdd}
gf72 0 nfine f72 0 {1/vdd}
gf73 0 nfine f73 0 {1/vdd}
gf74 0 nfine f74 0 {1/vdd}
gf75 0 nfine f75 0 {1/vdd}
gf76 0 nfine f76 0 {1/vdd}
gf77 0 nfine f77 0 {1/vdd}
gf78 0 nfine f78 0 {1/vdd}
gf79 0 nfine f79 0 {1/vdd}
rcoarse ncoarse 0 1
gc0 0 ncoarse c0 0 {1/vdd}
gc1 0 ncoarse c1 0 {2/vdd}
gc2 0 ncoarse c2 0 {4/vdd}
gc3 0 ncoarse c3 0 {8/vdd}
gc4 0 ncoarse c4 0 {16/vdd}
gc5 0 ncoarse c5 0 {32/vdd}
gc6 0 ncoarse c6 0 {64/vdd}

* oscillator and divider
nosc vctrl nfine ncoarse clk_fb fbp_cml fbn_cml clk_q oscmodel
.model oscmodel osc fpre={fpre} kvp={kvp} kfine={kfine} kcoarse={kcoarse}
+ vpre={vpre} npre={npre} cpre={cpre} warp={warp} vhigh={vdd} phase0={phase0} tstart={tstart}
+ tfine={tfine} twin={twin} bandlaw={bandlaw}

* With lockstop at 1 the run ends where locked rises.
block lockstop_flag 0 v={lockstop} * v(locked) / {vdd}

* Only the vectors the bench reads are kept. A long run that keeps every node can take
* gigabytes, and ngspice then crashes.
.save v(clk_ref) v(clk_fb) v(vctrl) v(nfine) v(pfd_en) v(wdone) v(locked) v(lockstop_flag)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
stop when v(lockstop_flag) > 0.75
run
wrdata waves.txt v(clk_ref) v(clk_fb) v(vctrl) v(nfine) v(pfd_en) v(wdone) v(locked)
rusage trantime tranpoints
quit
.endc

.end
