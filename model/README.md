# Behavioural loop model

The model is the whole PLL in ngspice with the analog blocks reduced to their loop behaviour. `osc.va` is the oscillator with the divide-by-32 folded in, `filter.va` is the proportional pump with R and Cr, and `loop.sp` ties them to an XSPICE PFD and sampler and to the real pll_ctrl, which runs in Icarus through d_cosim (`pll_ctrl_dig.spice`).

## Oscillator

The oscillator holds two quadrature states x and y that rotate at the divided frequency, f/32, with a weak amplitude regulation that keeps them on the unit circle. The coarse bank sets a band frequency fband, and the fine bank and the varactor move it from there:

1/fband² = 1/fpre² - 2 kcoarse (ncoarse - cpre) / fpre³

f = fband + (fband/fpre)³ (kvp (vctrl - vpre) + kfine (nfine - npre))

The first line holds because 1/f² is linear in the coarse capacitance, and kcoarse is the slope at the preset. The second scales the fine step and Kvp as f³, as for any fixed capacitance on the tank. At the preset code the scale is 1 and the law is linear in vctrl and nfine, as before. nfine and ncoarse arrive as voltages of 1 V per unit, built in `loop.sp` from the bank bits. The divided clock fb is vhigh (1 + tanh(k y)) / 2, so it rises where the phase passes zero, with 10 to 90% edges of tedge (20 ps).

| Parameter | Default | Meaning |
|---|---|---|
| fpre, vpre, npre, cpre | 10 GHz, 0.6 V, 40, 64 | Preset point |
| kvp, kfine, kcoarse | 450 MHz/V, -1 MHz, -18 MHz | Gains at the oscillator, at the preset |
| warp | 0 | Relative frequency that the integration loses at the run's step, added back |
| vhigh, tedge | 1.2 V, 20 ps | Level and edge of fb |
| phase0, tstart | 0, 0 | Starting phase in radians and its release time |
| tfine | 0.1 ps | Greatest delay of the time point after each rising edge of fb |

The model bench gives the fits' coarse chord between codes 32 and 96 to osc.va as the slope at the preset, solved from the same law, so the band search sees the transistor oscillator's frequency over the whole coarse range.

The states are pinned at phase phase0 until tstart and fb is held low meanwhile. While the codes and vctrl sit at the preset, fb then rises at tstart + (2πk - phase0) / ω, with ω = 2π fpre / 32. Note that fb also rises at tstart itself when sin(phase0) is positive. To start the loop with fb lagging a reference edge grid t = tstart + k / fref by a time e, set phase0 = -2π fref e. We checked this at typical with e = 0 and ±100 ps, and the error at the first compared edge came out within 0.05 ps of e plus the drift described below.

The pin matters because pll_ctrl drives zeros on the bank until its first input event, which is 1.15 GHz away from the preset. `loop.sp` therefore sets tstart = 3.2 ns and gives rst_n a short high at the start, so the reset codes are on the bank from 0.2 ns. When a corner's preset differs from the reset codes (coarse 64, fine 40), the frequency is off until the COARSE and FINE writes land. Set tstart after the writes in that case.

## Time step

The PFD and sampler see an analog edge only at the first time point past the threshold, so the step sets their timing resolution. Ahead of every rising edge of fb the oscillator bounds the step to the time left to the edge plus tfine, so the simulator lands at most tfine past it, which costs one or two extra time points an edge. The reference PWL should carry a point at each mid-rail crossing, which ngspice then lands on exactly.

Trapezoidal integration runs the states slow by (ωh)²/12 for a step h. We measured it with the oscillator alone (`bench/blocks/osc_model_method.sp`, 10 GHz):

| Maximum step | Trapezoidal | Gear |
|---|---|---|
| 10 ps | 9.99967 GHz | 9.99872 GHz |
| 20 ps | 9.99867 GHz | 9.99487 GHz |

The model bench runs at 20 ps. It measures the loss at the corner's fpre with `bench/model/osc_warp.sp` (133 ppm at typical), passes it to osc.va as warp, and checks a second run with the warp within 5 ppm of fpre. The loop bench's step response runs at 2 ps with no warp (8 ppm, taken up as a small vctrl offset), and its settling run at 10 ps under gear, where warp would take out the 1.2 MHz it now leaves to vctrl. Presets must come from a free-running pass with the same maximum step.

## Running

The loop bench writes these files into a run folder and runs the deck there.

| File | Contents |
|---|---|
| header.spice | The corner's model libraries and `.param vdd vcc` |
| model_params.spice | `.param` lines for fpre kvp kfine kcoarse vpre npre cpre ipup ipdn r cr vcm, tpfd (PFD clock to output), treset (PFD reset pulse), tbb (sampler clock to output), and optionally phase0 and tstart |
| reference.spice | A source on clk_ref, 0 to vdd |
| writes.hex, pll_ctrl_cosim.vvp, pll_ctrl_dig.spice | The logic, its register writes and its bridges |
| tran.spice | `.param tstop` and the `.tran` line with its maximum step |

`make models` compiles the two Verilog-A files into build/model with OpenVAF, and signoff loads
them for every simulation. `make model` runs the loop bench's behavioural loop at the typical
corner, with every parameter fitted to the block benches of that corner.

The deck writes waves.txt with time, v(clk_ref), v(clk_fb), v(vctrl), v(nfine), v(pfd_en) and v(wdone).

Note that ngspice 45 can crash while reading the deck when `sourcepath` is set in `.spiceinit` and the co-simulation's vvp file is given by a relative path. It depends on the length of the deck's path. An absolute path in sim_args, or no sourcepath, avoids it.

## Results

The model's figures come from the loop bench, which fits the parameters at each corner and
compares the model with the transistors on the response to a 40 ps reference step. They are
in the README of the project, each with the run that made it.
