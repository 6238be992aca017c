Logic bench loop: the behavioural model around the co-simulated pll_ctrl
.include header.spice
.param phase0=0 tstart=3.2n
.param w0=1 w1=2 w2=4 w3=8 w4=16 w5=32 w6=64
.param fstep=0 tfstep=1 warp=0 searchband=0 lolfail=0
.include model_params.spice
.include tran.spice
.options method=trap

vdd vdd 0 {vdd}

* The co-simulation drives zeros until its first input event, so a short
* high on rst_n makes it load the reset codes at 0.1 ns.
vrst rst_n 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0 5n 0 5.05n {vdd})

* reference clock, its edges moved by the case's jitter and steps
* A digital source puts one time point on each edge, where each corner of a PWL
* cut the step and took four or five more to grow it back. The PFD and sampler
* take it straight, and the logic through the driver below and its own bridge:
* fed straight from a source, the co-simulation reported time reversal.
aref [dref] reference
.model reference d_source(input_file="reference.txt")

* logic
.include ctrl_dig.sp
xctrl clk_ref clk_fb bb win rst_n pfd_en lol c0 c1 c2 c3 c4 c5 c6 n0 n1 n2 n3 n4 n5 n6 vdd
+ pll_ctrl_bench

* A lol before lolfail fails the case, so the run stops there. The RC holds the
* stop off for about 45 ns, which lets the trace show the lol first.
bfailed failed 0 v=(v(lol) > {vdd/2} && time < {lolfail}) ? 1 : 0
rdecided failed decided 20k
cdecided decided 0 1p

* clocks into the digital domain
* The threshold sits 1 uV below mid-rail, so a time point placed exactly on a
* crossing already reads high.
aclocks [clk_fb pfd_en clk_q] [dfb den dq] slicer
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
asample dfb dref NULL NULL dbb NULL sampleflop
.model sampleflop d_dff(clk_delay={tbb-1p} reset_delay=1p rise_delay=1p fall_delay=1p ic=0)

* phase window, or the case's fault of it
.include window.spice

* back to analog
adrive [dup ddn dbb dwin dref] [up dn bb win clk_ref] driver
.model driver dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* pump and filter
npump up dn vctrl pumpmodel
.model pumpmodel filter ipup={ipup} ipdn={ipdn} r={r} cr={cr} vcm={vcm} vdd={vdd}

* bank codes in units, summed as currents into 1 ohm
rfine nfine 0 1
gn0 0 nfine n0 0 {1/vdd}
gn1 0 nfine n1 0 {2/vdd}
gn2 0 nfine n2 0 {4/vdd}
gn3 0 nfine n3 0 {8/vdd}
gn4 0 nfine n4 0 {16/vdd}
gn5 0 nfine n5 0 {32/vdd}
gn6 0 nfine n6 0 {64/vdd}

* Coarse bits carry the weights w0 to w6, so a case can plant a wide carry.
rcoarse ncoarse 0 1
gc0 0 ncoarse c0 0 {w0/vdd}
gc1 0 ncoarse c1 0 {w1/vdd}
gc2 0 ncoarse c2 0 {w2/vdd}
gc3 0 ncoarse c3 0 {w3/vdd}
gc4 0 ncoarse c4 0 {w4/vdd}
gc5 0 ncoarse c5 0 {w5/vdd}
gc6 0 ncoarse c6 0 {w6/vdd}

* Oscillator frequency step of fstep coarse units at tfstep, as a supply step would push it
istep 0 ncoarse pwl(0 0 {tfstep} 0 {tfstep+1n} {fstep})

* A preset case holds the coarse code of the target through the search, so the oscillator
* is moved searchband bands off while pfd_en is low to walk the phase as a real search does.
bsearch 0 ncoarse i={searchband}*(1-v(pfd_en)/{vdd})

* A residual case's offset at the start of acquisition, empty in the other cases
.include residual.spice

* oscillator and divider
nosc vctrl nfine ncoarse clk_fb fbp_cml fbn_cml clk_q oscmodel
.model oscmodel osc fpre={fpre} kvp={kvp} kfine={kfine} kcoarse={kcoarse}
+ vpre={vpre} npre={npre} cpre={cpre} vhigh={vdd} phase0={phase0} tstart={tstart}
+ tfine={tfine} twin={twin} warp={warp}

* The bench reads only the feedback edges, and the logic writes its own trace.
.save v(clk_fb) v(decided)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
stop when v(decided) > 0.9
run
wrdata waves.txt v(clk_fb)
rusage trantime tranpoints
quit
.endc

.end
