Behavioural loop of truquad-clock for the model rows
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
.include ctrl_count.sp
xctrl clk_ref clk_fb bb win rst_n pfd_en locked wdone c0 c1 c2 c3 c4 c5 c6 n0 n1 n2 n3 n4 n5 n6 vdd
+ pll_ctrl_count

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

* bank codes in units, the fine count with its binary weights, summed as currents into 1 ohm
rfine nfine 0 1
gn0 0 nfine n0 0 {1/vdd}
gn1 0 nfine n1 0 {2/vdd}
gn2 0 nfine n2 0 {4/vdd}
gn3 0 nfine n3 0 {8/vdd}
gn4 0 nfine n4 0 {16/vdd}
gn5 0 nfine n5 0 {32/vdd}
gn6 0 nfine n6 0 {64/vdd}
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
.save v(clk_fb) v(wdone) v(locked) v(lockstop_flag)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
stop when v(lockstop_flag) > 0.75
run
wrdata waves.txt v(clk_fb) v(wdone) v(locked)
rusage trantime tranpoints
quit
.endc

.end
