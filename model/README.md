# Behavioural loop model

The model is the whole PLL in ngspice with the analog blocks reduced to their loop behaviour. `osc.va` is the oscillator with the divide-by-32 folded in, `filter.va` is the proportional pump with R and Cr, and `loop.sp` ties them to an XSPICE PFD, sampler and phase window and to the real pll_ctrl, which runs in Icarus through d_cosim (`pll_ctrl_dig.spice`).

## Oscillator

The oscillator holds two quadrature states x and y that rotate at the divided frequency, f/32, with a weak amplitude regulation that keeps them on the unit circle. The coarse bank sets a band frequency fband, and the fine bank and the varactor move it from there:

1/fband² = 1/fpre² - 2 kcoarse (ncoarse - cpre) / fpre³

f = fband + (fband/fpre)³ (kvp (vctrl - vpre) + kfine (nfine - npre))

The first line holds because 1/f² is linear in the coarse capacitance, and kcoarse is the slope at the preset. This is the law with bandlaw = 1, which `loop.sp` sets. The default, bandlaw = 0, keeps the older fband = fpre + kcoarse (ncoarse - cpre) with no f³ scale, for decks that place their bands by it (the logic bench). The second scales the fine step and Kvp as f³, as for any fixed capacitance on the tank. At the preset code the scale is 1 and the law is linear in vctrl and nfine, as before. nfine and ncoarse arrive as voltages of 1 V per unit, built in `loop.sp` from the bank bits. The divided clock fb is vhigh (1 + tanh(k y)) / 2, so it rises where the phase passes zero, with 10 to 90% edges of tedge (20 ps). A second output, clk_q, is vhigh (1 + tanh(k x)) / 2, the same clock a quarter period ahead, as D5's master latch gives it. The phase window is a d_dff like the sampler that samples clk_q on the reference edge, so it reads high while the reference edge lies within a quarter period (0.8 ns) of fb's rising edge.

| Parameter | Default | Meaning |
|---|---|---|
| fpre, vpre, npre, cpre | 10 GHz, 0.6 V, 40, 64 | Preset point |
| kvp, kfine, kcoarse | 450 MHz/V, -1 MHz, -18 MHz | Gains at the oscillator, at the preset |
| bandlaw | 0 | Coarse law, 1 for the one above |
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

The model bench's transfer runs take 20 ps and its cold start 40 ps. For each step it measures the loss at the corner's fpre with `bench/model/osc_warp.sp` (133 ppm at 20 ps and 546 ppm at 40 ps at typical), passes it to osc.va as warp, and checks a second run with the warp within 5 ppm of fpre. The loop bench's step response runs at 2 ps with no warp (8 ppm, taken up as a small vctrl offset), and its settling run at 10 ps under gear is pre-warped the same way with `bench/loop/osc_gear.sp` (124 ppm at typical). Presets must come from a free-running pass with the same maximum step.

## Running

The loop bench writes these files into a run folder and runs the deck there.

| File | Contents |
|---|---|
| header.spice | The corner's model libraries and `.param vdd vcc` |
| model_params.spice | `.param` lines for fpre kvp kfine kcoarse vpre npre cpre ipup ipdn r cr vcm, tpfd (PFD clock to output), treset (PFD reset pulse), tbb (sampler clock to output), and optionally phase0, tstart, warp, lockstop (1 ends the run where locked rises) and history (the sampler's decision point after a 1 less that after a 0, 0 by default) |
| reference.spice | A source on clk_ref, 0 to vdd |
| writes.hex, pll_ctrl_cosim.vvp, pll_ctrl_dig.spice | The logic, its register writes and its bridges |
| tran.spice | `.param tstop` and the `.tran` line with its maximum step |

`make models` compiles the two Verilog-A files into build/model with OpenVAF, and signoff loads
them for every simulation. `make model` runs the model bench at the typical corner, with every
parameter fitted to the block benches of that corner.

The deck writes waves.txt with time, v(clk_ref), v(clk_fb), v(vctrl), v(nfine), v(pfd_en), v(wdone) and v(locked).

The model bench's own runs use `bench/model/loop.sp`, the same loop with the logic of `bench/model/ctrl_count.sp`. That build of the co-simulation (`-DLOGIC_BENCH`, as the logic bench compiles it) passes the fine code as a 7-bit count of cells in place of 80 bits, which made a transfer run three times cheaper (17 s in place of 54 s at typical) with feedback edges within 0.14 ps of the 80-bit build's. That deck writes time, v(clk_fb), v(wdone) and v(locked).

Note that ngspice 45 can crash while reading the deck when `sourcepath` is set in `.spiceinit` and the co-simulation's vvp file is given by a relative path. It depends on the length of the deck's path. An absolute path in sim_args, or no sourcepath, avoids it.

## Model bench

`bench/pll.tcl model` fits the blocks at the corner, as the loop bench does, and then runs the
model: a noise run and the tone runs at a 20 ps maximum step, and the cold start at 40 ps, with
the oscillator pre-warped at each step. The runs are independent and go one at a time unless
PLL_JOBS asks for more (`make model` asks for four).

| Run | Start | Reference | Figures |
|---|---|---|---|
| noise | presets, manual mode (CTRL enable and pfd_en) | jitter alone, 1250 cycles | rms error at the sampler, which sizes the tones |
| transfer, low tones | as above | jitter and tones from 0.375 to 2.5 MHz, over 8 us | peaking_bench_db, and the error that sets the linear loop's bang-bang gain |
| transfer, high tones | as above | jitter and tones from 3.25 to 10.25 MHz, over 8 us | bw_mhz |
| cold start | reset codes, auto mode (CTRL enable and auto) | jitter alone, up to 14 us | lock_us |

The jitter is seeded Gaussian timing noise on every reference edge, at the sampler jitter of the
corner's noise budget, which the budget runs first. The bang-bang gain falls as the error at the
sampler rises. Without the noise the sampler would act as an ideal slicer and the integral path
would look far stronger than it is. Note that the error at the sampler in the noise run (0.37
to 0.44 ps) is two to three times the injected jitter, because the fine bank's delta-sigma
pattern adds to it.

The tones are sized from the linear loop's gain from the reference to the sampler's error at
each tone, up to 1 ps. The low set together puts half of the noise run's error on the sampler,
which weakens the bang-bang gain by about a tenth. The high set puts twice the noise there for
its precision, since near the bandwidth the gain is the pump's and hardly moves with the
sampler (the linear loop's -3 dB point moves from 4.55 to 4.52 MHz between 0.3 and 1.3 ps at
typical fits).

The transfer is read from edge times. After 320 reference cycles of settling, the deviations of
the reference edges and of the feedback edges from the nominal grid over the analysis span are
each fitted with an offset, a slope, and a cosine and a sine at every tone. The tones sit in
bins of the span (125 kHz). The cross terms of the runs of a set add up before the gain at each
tone is read as the ratio of the two phasors. bw_mhz is the first -3 dB crossing, interpolated
in dB against log frequency. peaking_bench_db is the highest gain over the low tones (0 dB when
none is above unity), and peaking_linear_db is the peak of the linear loop (the noise budget's
Loop) with its bang-bang gain taken from the whole error at the sampler over the low set's runs.
peaking_db is the worse of the two.

lock_us runs from the CTRL write to the rise of locked. The sequencer's power-up wait, band
search, correction, pull-in, gain schedule and lock qualification all fall inside it, and the
oscillator's coarse law gives the band search the fitted frequency at every code.

jitter_ps is the noise budget's, described in the project's notes on the noise budget, and is an
estimate from schematic device noise and sensitivities.

`make review` (or `make review-dr1`, `make review-dr2`) runs the noise run and the tone runs at
the corner's fits with one parameter forced, and keeps the lines in build/review. DR1 forces Kvp
to 350 and 600 MHz/V and the ripple pole to 45 and 67 MHz. DR2 runs at 0.25 ps of jitter with
Kvp at 350 MHz/V, with the fine step at 1.6 MHz, and with both. `make review-dr18` runs the
model locked for 32 us without tones with the sampler's history at 0, at bbpd's history before
its repair (2.93, 3.96 and 2.20 ps at typical, slow and fast, sampler bench, schematic) and at
the plan's bound of 0.5 ps, and prints the rms error at the sampler and at the output and the
largest line from 50 kHz to 10 MHz.

## Results

The rows below come from the model bench in the CI sign-off run of commit cb54d96 (`signoff
run` in a clean clone, every bench side by side, one ngspice at a time in each). Every figure
is from the model, with its parameters fitted to the schematic's block benches at that corner.

| Corner | Kp fit: Ip, R, Kvp | Fine step | bw_mhz | peaking_db (bench, linear) | lock_us | jitter_ps |
|---|---|---|---|---|---|---|
| typ | 0.894 mA, 2009 Ω, 519 MHz/V | 1.246 MHz | 5.26 | 0.22 (0.22, 0.15) | 9.10 | 0.565 |
| slow | 0.783 mA, 2277 Ω, 496 MHz/V | 1.299 MHz | 5.11 | 0.17 (0.17, 0.14) | 9.92 | 0.660 |
| fast | 1.029 mA, 1790 Ω, 551 MHz/V | 1.118 MHz | 5.05 | 0.17 (0.17, 0.12) | 9.10 | 0.483 |

The bench's gains rise a little at the lowest tones (+0.17 to +0.22 dB at 0.375 MHz) and fall
through -3 dB between 5 and 5.3 MHz. The linear loop, with its bang-bang gain from the whole
error at the sampler (0.40, 0.48 and 0.36 ps rms in the noise runs), peaks lower than the bench.
At slow the cold start locks later, at 9.92 us, which the bench's log does not explain (its
sequence was not traced). Typical and fast lock at the same time, since every step of the
sequence has a fixed length in clk_ctrl cycles and both runs take the same path.

In that run the model bench took 11.1, 11.1 and 9.7 minutes wall at typical, slow and fast,
with about eight benches running at once on 8 cores. Each transfer run took 29 to 33 s of
analysis, the noise run 16 to 17 s and the cold start 23 to 27 s, and the noise budget's decks
most of the rest.

The review cases DR2 and DR18 come from `make review-dr2` of b528bd0 and `make review-dr18` of
8d915f2 (model, the corners' fits on the oscillator before its tail was made flat). In the
DR2 case with Kvp at 350 MHz/V and a 1.6 MHz step, the bench reads 0.33 dB and the linear loop
0.29 dB from the whole error.

| Corner | History | Error at the sampler, rms | Output, rms | Largest line at the output |
|---|---|---|---|---|
| typ | 0 | 0.428 ps | 0.401 ps | 0.042 ps (-57.6 dBc) |
| typ | 2.93 ps, before the repair | 0.612 ps | 0.591 ps | 0.60 ps at 0.125 MHz (-34.6 dBc) |
| typ | 0.5 ps, the plan's bound | 0.437 ps | 0.408 ps | 0.024 ps (-62.6 dBc) |
| slow | 0 | 0.418 ps | 0.382 ps | 0.080 ps (-52.0 dBc) |
| slow | 3.96 ps, before the repair | 0.744 ps | 0.726 ps | 0.85 ps at 0.094 MHz (-31.4 dBc) |
| slow | 0.5 ps | 0.426 ps | 0.390 ps | 0.067 ps (-53.6 dBc) |
| fast | 0 | 0.372 ps | 0.340 ps | 0.037 ps (-58.7 dBc) |
| fast | 2.20 ps, before the repair | 0.443 ps | 0.416 ps | 0.20 ps at 0.22 MHz (-44.0 dBc) |
| fast | 0.5 ps | 0.383 ps | 0.353 ps | 0.041 ps (-57.7 dBc) |

Before its repair the sampler's history made a slow triangle near 0.1 to 0.2 MHz and added
0.24 to 0.62 ps rms at the output. At the plan's bound it adds less than 0.02 ps. The lines at
a quarter and half the reference rate stay at or below 0.001 ps in every case. A component at
fref itself aliases to DC in the edge-sampled sequence and was not measured.

The loop bench compares the model with the transistors on the response to a 40 ps reference
step. Its figures are in the README of the project, each with the run that made it.
