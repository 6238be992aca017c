* truquad-clock settling run: behavioural oscillator and dividers, every other block on transistors
.include header.spice
.include cells.spice
.param phase0=0 tstart=0 warp=0
.include model_params.spice
.include pll_ctrl_dig.spice
.include reference.spice
.include run.spice

* supplies
vcc vcc 0 {vcc}
vdd vdd 0 {vdd}

* logic reset, released at 5 ns as in the model, so that the register writes fall on the same
* reference edges. The co-simulation sees no level before the first input event, so a short
* high pulse gives it the falling edge that clears the logic.
* The last corner puts a breakpoint, and so a time point, exactly on the oscillator's release.
* A source of its own for it added an equation, and with it the operating point at typical
* failed under the first gmin.
vrst rst_n 0 pwl(0 {vdd} 0.1n {vdd} 0.15n 0 5n 0 5.05n {vdd} {tstart} {vdd})

* bias, on from the start as the sequencer leaves it after its wait, with the mirror inputs
* of the blocks that the model stands in for. The logic's own bias_en drives nothing here.
vbias bias_on 0 {vdd}
xptat bias_on ib_rx ib_ck ib_fb ib_bb ib_bbc ib_vco ib_buf ib_d1 ib_d2 ib_d3 ib_d4 ib_d5 ib_win ib_winc
+ icp vcm vvar vcc vdd 0 ptat
xqvco ib_vco ib_vco 0 0 npn13G2 Nx=1
xqbuf ib_buf ib_buf 0 0 npn13G2 Nx=1
xqd1 ib_d1 ib_d1 0 0 npn13G2 Nx=1
xqd2 ib_d2 ib_d2 0 0 npn13G2 Nx=1
xqd3 ib_d3 ib_d3 0 0 npn13G2 Nx=1
xqd4 ib_d4 ib_d4 0 0 npn13G2 Nx=1
xqd5 ib_d5 ib_d5 0 0 npn13G2 Nx=1

* behavioural oscillator and dividers, with D5's output resistance
nosc vctrl nfine ncoarse fb_logic fbp_model fbn_model fbq_model oscmodel
.model oscmodel osc_phase fpre={fpre} kvp={kvp} kfine={kfine} kcoarse={kcoarse}
+ vpre={vpre} npre={npre} cpre={cpre} vhigh={vdd} vtop={vtop} vswing={vswing}
+ phase0={phase0} tstart={tstart} tfine=2p warp={warp}
rfbp fbp_model fbp 1.2k
rfbn fbn_model fbn 1.2k

* bank codes in units
bfine nfine 0 v=(
+ v(f0) + v(f1) + v(f2) + v(f3) + v(f4) + v(f5) + v(f6) + v(f7) +
+ v(f8) + v(f9) + v(f10) + v(f11) + v(f12) + v(f13) + v(f14) + v(f15) +
+ v(f16) + v(f17) + v(f18) + v(f19) + v(f20) + v(f21) + v(f22) + v(f23) +
+ v(f24) + v(f25) + v(f26) + v(f27) + v(f28) + v(f29) + v(f30) + v(f31) +
+ v(f32) + v(f33) + v(f34) + v(f35) + v(f36) + v(f37) + v(f38) + v(f39) +
+ v(f40) + v(f41) + v(f42) + v(f43) + v(f44) + v(f45) + v(f46) + v(f47) +
+ v(f48) + v(f49) + v(f50) + v(f51) + v(f52) + v(f53) + v(f54) + v(f55) +
+ v(f56) + v(f57) + v(f58) + v(f59) + v(f60) + v(f61) + v(f62) + v(f63) +
+ v(f64) + v(f65) + v(f66) + v(f67) + v(f68) + v(f69) + v(f70) + v(f71) +
+ v(f72) + v(f73) + v(f74) + v(f75) + v(f76) + v(f77) + v(f78) + v(f79)
+ ) / {vdd}
bcoarse ncoarse 0 v=(v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6)) / {vdd}

* the varactor's load on vctrl, from its fit at this corner
cvar vctrl 0 {cvar}

* reference, sampler, converters
xrx refp refn rp rn ib_rx vcc 0 ref_rx
xbb fbp fbn rp rn bbp bbn ib_bb vcc 0 bbpd
xcref rp rn clk_ref ib_ck vcc vdd 0 cml2cmos
xcfb fbp fbn clk_fb ib_fb vcc vdd 0 cml2cmos
xcbb bbp bbn bb ib_bbc vcc vdd 0 cml2cmos

* window flip-flop, a load of rp and rn only
* D5's master latch is behavioural here, so the data pair is held high. The reference sees
* only the clock replica's pair, which no data level moves, and with the data held the latches
* never toggle and cost the run no extra steps. The converter is left out, and its bias goes
* into a mirror diode.
vwin_low win_dn 0 {vcc-0.4}
xwin vcc win_dn rp rn window_p window_n ib_win vcc 0 bbpd
xqwinc ib_winc ib_winc 0 0 npn13G2 Nx=1

* proportional path
xpfd clk_ref clk_fb pfd_en up dn vdd 0 pfd
xcp up dn vctrl vcm icp vdd 0 cp

* routing between blocks, 5 fF a net
cw_fbp fbp 0 5f
cw_fbn fbn 0 5f
cw_rp rp 0 5f
cw_rn rn 0 5f
cw_bbp bbp 0 5f
cw_bbn bbn 0 5f
cw_clk_ref clk_ref 0 5f
cw_clk_fb clk_fb 0 5f
cw_bb bb 0 5f
cw_up up 0 5f
cw_dn dn 0 5f
cw_vctrl vctrl 0 5f

* logic
* The loop bench runs in manual mode, where the window rule is idle.
vwin win 0 {vdd}
xctrl clk_ref clk_fb bb win rst_n clk_ctrl pfd_en bias_en vco_en locked lol
+ c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15
+ f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31
+ f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45 f46 f47
+ f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76 f77 f78 f79
+ wdone vdd 0 pll_ctrl_dig

* Gear integration: under the trapezoidal rule Newton stopped converging in the bias npn13G2s
* (timestep too small at 163 ns at slow and at 1.04 ns at fast), and under gear the same decks
* ran past both points. The oscillator integrates its phase, so gear takes no frequency from it
* at any step (osc_gear.sp, the oscillator alone, checks that at this run's step).
* With the 80-cell logic the operating point at fast converged only with reltol 1e-4. At 1e-3,
* and at 3e-4 with trtol 7, ptat's core stopped the run with a timestep too small at typical,
* so reltol stays at 1e-4.
* ptat's core finds its operating point under one gmin at one corner and not at another, so
* the bench writes gmin into options.spice and tries the next value where a run finds none.
* options.spice also sets xtrtol, the trtol that ngspice keeps with XSPICE devices present.
.options method=gear reltol=1e-4
.include options.spice
* Only the vectors the bench reads are kept. A long run that keeps every node can take
* gigabytes, and ngspice then crashes.
.save v(clk_ref) v(clk_fb) v(nfine) v(vctrl) v(pfd_en) v(wdone) v(bb)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
rusage all
wrdata waves.txt v(clk_ref) v(clk_fb) v(nfine) v(vctrl) v(pfd_en) v(wdone) v(bb)
quit
.endc
.end
