* truquad-clock model step run: behavioural loop with the codes held, as in the transistor run
.include header.spice
.param phase0=0 tstart=0
.include model_params.spice
.include reference.spice
.include codes.spice
.include run.spice
.options method=trap

vdd vdd 0 {vdd}

* clocks into the digital domain
* The threshold sits 1 uV below mid-rail, so a time point placed exactly on a reference
* crossing already reads high.
aclocks [clk_ref clk_fb pfd_en] [dref dfb den] slicer
.model slicer adc_bridge(in_low={vdd/2-1u} in_high={vdd/2-1u} rise_delay=1p fall_delay=1p)

* PFD as in the model bench
* XSPICE takes no delay below 1 ps, so each path keeps 1 ps per stage and the flip-flop or the
* AND gate carries the rest of tpfd or treset.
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
adrive [dup ddn] [up dn] driver
.model driver dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* pump and filter
npump up dn vctrl pumpmodel
.model pumpmodel filter ipup={ipup} ipdn={ipdn} r={r} cr={cr} vcm={vcm} vdd={vdd}

* oscillator and divider
* nfine from codes.spice carries the held code plus the transistor run's own drift, so the
* model's free-running frequency follows the tank's.
nosc vctrl nfine ncoarse clk_fb fbp_cml fbn_cml clk_q oscmodel
.model oscmodel osc fpre={fpre} kvp={kvp} kfine={kfine} kcoarse={kcoarse}
+ vpre={vpre} npre={npre} cpre={cpre} vhigh={vdd} phase0={phase0} tstart={tstart} tfine=0.1p twin=0

* Only the vectors the bench reads are kept.
.save v(clk_ref) v(clk_fb) v(vctrl) v(pfd_en)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
rusage all
wrdata waves.txt v(clk_ref) v(clk_fb) v(vctrl) v(pfd_en)
quit
.endc
.end
