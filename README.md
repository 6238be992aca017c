# truquad-clock

truquad-clock is a 10 GHz LC PLL for IHP SG13G2. It multiplies a differential 312.5 MHz
reference by 32 in an npn13G2 class-B oscillator, and its first CML divide-by-2 gives the
forwarded 5 GHz I and Q clocks of a die-to-die link. The loop is hybrid. A tri-state PFD and a
proportional charge pump drive an AC-coupled MOS varactor through a resistor, and a CML
bang-bang sampler feeds a digital integral path that moves a unary fine bank through
first-order delta-sigma dither. There is no integrating capacitor and nothing to leak. A
second sampler reads D5's master latch on the reference edge, a quarter of a clk_fb period
ahead of clk_fb, and gives pll_ctrl a phase window of about +-0.8 ns for loss of lock.

```
 refp/n ──► ref_rx ──┬──────────────► bbpd (samples fb on ref edge) ──► cml2cmos ──► bb ──┐
                     └─► cml2cmos ─► clk_ref ─┬─► pfd ─► cp (R, Cr) ─► vctrl              │
                                              │                          │                 ▼
                                              │     coarse[6:0] ◄─── pll_ctrl (SystemVerilog, clk_ctrl = clk_ref/4)
                                              │     fine[79:0]  ◄───   integral + delta-sigma
                                              ▼                          │
 coil ═ vco_core ═ bank_coarse ═ bank_fine ═ varactor ◄─ vctrl           │ clk_fb
        │                                                                │
        └─► vco_buffer ─► div2_iq (D1) ─┬─► I, Q buffers ─► ip/in, qp/qn (100 fF per side)
                                        └─► div2 D2 ─► D3 ─► D4 ─► D5 ─┬─► bbpd data
                                                                       └─► cml2cmos ─► clk_fb
 ptat ──► bias currents and reference voltages for every block
```

## Results

Every figure below is from the CI sign-off run of commit cb54d96 (`signoff run
signoff/truquad.toml` in a clean clone with an empty HOME), at the corner named. The
oscillator, spur, power and loop figures are from the schematic, since no layout is drawn yet.
The model's figures are from the behavioural loop with its parameters fitted to the
schematic's block benches at the same corner. Rows that are not met or not measured yet stand
in `signoff/pending` with their reasons.

| Row of the specification | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| osc_low_end (GHz) | at most 9.75 | 8.847 | 8.459 | 9.270 | osc, schematic: simulated at coarse 127, fine 80 |
| osc_high_end (GHz) | at least 10.25 | 11.109 | 10.769 | 11.460 | osc, schematic: simulated at coarse 0, fine 0 |
| band_overlap (%) | at least 30 | 82.5 | 80.5 | 82.8 | osc, schematic: the worst pair simulated |
| bandwidth_low, bandwidth_high (MHz) | 3 to 8 | 5.26 | 5.11 | 5.05 | model |
| peaking (dB) | at most 1.5 | 0.22 | 0.17 | 0.17 | model: the worse of the transfer runs' and the linear loop's |
| jitter (ps rms, I, 10 kHz to 100 MHz) | at most 1.5 (stretch 1.0) | 0.565 | 0.660 | 0.483 | model: noise budget, an estimate from schematic device noise and sensitivities |
| lock_time_stretch (us) | at most 10 (stretch) | 9.10 | 9.92 | 9.10 | model: cold start in auto mode |
| reference_spur (dBc) | at most -40 | -53.1 | -51.9 | -50.3 | spur, schematic, Kvp at the top code in use |
| power (mW) | at most 100 at typical | 82.1 | | | power, schematic, analog top without the logic |
| lock_typical, lock | locked | locked | locked | locked | loop: settling run and transistor run, each part below |
| model_agreement (%) | at most 20 | 12.71 | 7.33 | 17.90 | loop: transistor run against the model with the same codes held |
| logic_bench (failures) | 0 | 0 | | | logic, model and Icarus |
| logic_reset (unknown outputs) | 0 | 0 | | | logic, Icarus |
| quadrature (°) | at most 2 | | | | the schematic divider misses 2° under the kit's mismatch at typical and slow (hand runs, not a bench of the project); the iq bench comes with the drawn divider (pending) |
| duty_low, duty_high | | | | | the iq bench comes with the drawn divider (pending) |
| setup and hold slack, route_violations | | | | | the flow comes later (pending) |

The project's own configuration holds six more rows. Each part of the lock is a row of its own
(settle_lock for the settling run's 64-cycle rule, cycles_count and cycles_sign for the
transistor run's count and the sign of its correction), all met at every corner. reach_margin
holds the fine reach left for drift at 20 % of the reach at least (57.7, 53.6 and 38.4 %).
sampler_offset holds bbpd's decision point within +-5 ps of the PFD's zero (-1.03, -2.99 and
+0.17 ps) and sampler_history the gap between its decision points after a 1 and after a 0 within
0.5 ps (+0.15, +0.27 and +0.14 ps), both from the sampler bench on the schematic.

model_agreement is met at every corner. The model's step run holds the transistor run's codes,
runs on its reference edges with the tank's drift carried as a line, and each run is taken from
its own level before the step, with the end slopes compared. It read 20.31 % at fast in the run
of 28086db. With the clamped oscillator core and the neutralised sampler it reads 17.90 %, and
no change was made to the model's filter, so the 31 MHz ring of vcm noted in the design
failures is still not in the model.

Each lock is the settling run (schematic blocks with the oscillator and dividers behavioural and
fitted at the corner) together with the ten-cycle transistor run (schematic), which takes the
reference step after five cycles in lock. model_agreement compares the transistor run with the
model's response to the same step.

The benches print more than the rows. From the same run:

| Figure | typ | slow | fast | Bench |
|---|---|---|---|---|
| fine step over the codes in use (MHz) | 1.13 to 1.42 | 1.22 to 1.45 | 0.96 to 1.28 | osc |
| drift at fixed codes over -40, 27 and 125 C, and over supply +-5 % (MHz) | 0.8 and 6.0 | 6.1 and 2.7 | 0.4 and 12.6 | osc |
| least tank swing at the codes in use at each end of the range (V peak differential) | 0.93 | 0.83 | 0.93 | osc |
| tail current at the operating point (mA) | 5.28 | 4.73 | 5.51 | osc |
| forward Vbc, worst of the pair, followers, detectors and clamp (V) | 0.141 | 0.110 | 0.150 | osc |
| largest voltage between two terminals of an sg13_lv device (V) | 1.292 | 1.289 | 1.296 | osc |
| small-signal loop gain | 4.93 | 3.15 | 7.15 | osc |
| sampler jitter from the noise budget, injected in the model (ps) | 0.157 | 0.167 | 0.146 | model |
| peaking of the transfer runs and of the linear loop (dB) | 0.22 and 0.15 | 0.17 and 0.14 | 0.17 and 0.12 | model |
| oscillator L(1 MHz) from the noise budget (dBc/Hz) | -111.1 | -110.4 | -110.8 | model |
| Kvp at the code serving 10.25 GHz (MHz/V) | 551.3 (coarse 37, fine 33) | 527.2 (coarse 19, fine 46) | 589.4 (coarse 59, fine 43) | spur |
| ripple at fref on vctrl, worst skew of +-10 ps, settled (mV) | 2.51 | 3.01 | 3.24 | spur |
| PFD reset pulse (ns) | 0.42 | 0.59 | 0.30 | spur |
| pump mismatch at vcm -0.1 and +0.1 V (%) | +0.51, -1.09 | +0.47, -1.05 | +0.41, -1.22 | spur |
| settle_ns, pfd_offset_ps | 79.8 ns, -0.38 ps | 82.4 ns, -3.79 ps | 83.9 ns, -2.73 ps | loop: settling run |
| phase window's edges from clk_fb's rising edge (ns) | -0.798, +0.799 | -0.798, +0.800 | -0.800, +0.797 | window (`make window`), schematic: typical on 0329280 with the neutralised bbpd, slow and fast on the version before it |

The power bench takes the coarse and fine codes from the corner's oscillator fit (coarse 50,
fine 33 at typical) and fails unless the loop is at rest over its window (PFD error -2.63 ps on
average, drifting -1.19 ps over the cycle). Power splits into 79.86 mW from vcc (31.94 mA) and
2.24 mW from vdd (1.87 mA).

The noise budget by source, the bank Q and the Leeson check are in [the noise budget](doc/noise_budget.rst).
The cold start of the always-on path (`make startup`, transistors and co-simulated logic) at
typical, slow and fast, at slow with -40 C, and at fast with 125 C at 2.625 V and at 2.375 V,
showed clk_ctrl running for 5 cycles before bias_en rises at 0.211 us in every run (bench
startup of the version before the vvar change, schematic), and every CML tail kept at least
0.42 V at ss, -40 C and 2.375 V (bench/blocks/headroom.sp, same version). Neither has been run
since ptat's output to the oscillator changed for the flat tail (pending). The osc bench at the
crossings of the ranges is in [the crossing runs](doc/crossings.rst).

![Phase noise by source](doc/noise_budget_typ.png)

The lock transient and the tuning curves below were drawn from the runs of the first loop, with
64 fine cells, and have not been redrawn for this version.

![Lock transient](doc/lock_transient.png)

![Tuning curves](doc/tuning_curves.png)


## Running

Two commands do all the set-up on a fresh machine of the project's kind (ngspice 45, OpenVAF,
Icarus Verilog 13, Tcl 8.6 with tcllib, Python 3 with numpy for the noise budget, and the IHP
SG13G2 kit under `$PDK_ROOT`):

| Command | What it does |
|---|---|
| `make loop` | builds the models and the co-simulated logic, then runs the loop bench at the typical corner: the loop locking on transistors |
| `make test` | builds the same and runs every test of the measurements and the logic |

The project needs the sign-off command `signoff`, which judges every row of the specification
over the corners (`signoff run signoff/truquad.toml`). Its last line is the verdict, and only
SIGNOFF PASS is signed off. Rows that are not met yet are listed, each with its reason, in
`signoff/pending`, which CI prints. Other targets run one bench outside CI and keep its result:
`make model` (the model bench at one corner), `make osc` (the oscillator bench at one corner), `make startup` (the cold start of the always-on
path), `make sampler` (bbpd's decision point), `make window` (the phase window's edges),
`make review` (the DR1 and DR2 model runs), `make review-r3` (the model with the sampler skewed),
`make review-dr18` (the model with bbpd's sampler history before its repair and at the plan's bound),
`make crossings` (the osc bench at the three crossings of the ranges),
`make review-dr8`, `make logic-sweep` (the band search around the model) and `make synth`.
Under `signoff run` every bench runs one ngspice at a time, because signoff already runs the
benches side by side. The make targets print each run as it starts and its progress every
minute, and may run more at once: `PLL_JOBS=2 make loop`, `MODEL_JOBS=4 make model` (the
default for that target), `OSC_JOBS=4 make osc`, and `LOGIC_JOBS`, `SPUR_JOBS` likewise.

## CPU time

Verification cost is held to a budget like power: the whole .ci/run within 45 minutes of wall
time on 8 cores and 240 CPU minutes, against the specification's aim of 30 minutes, with room
left for the iq bench, the flow and the four faults still to come. signoff runs the benches side
by side, about one a core, in the order of the specification's rows, and under it every bench
runs one ngspice at a time. The whole .ci/run of a clean clone of 506241d, with an empty HOME, took
20.6 minutes of wall time and 95 CPU minutes (user and system time of every process), within
both. Its spec check took 19.2 minutes, and make all with make test about a minute and a half.

| Bench | Wall time a corner in that run | Budget in the plan (CPU) |
|---|---|---|
| osc | 3.2 to 3.5 min (a probe, 35 transients at 1 ps for the fit, five drift runs and the loop gain's AC run) | 4 min |
| model, fits and noise budget included | 5.7 to 5.9 min (fits, noise decks, a noise run, two transfer runs and the cold start) | 5 min |
| spur | 3.3 to 3.5 min (code search, Kvp pair, pump runs and two ripple runs, 10 ps steps) | 2 min |
| sampler | 2.0 to 2.5 min (a free pass and four rounds of probes) | none |
| power, typical only | 1.9 min (fit, free pass, one reference cycle in lock) | 3 min |
| loop | 13.8 to 15.6 min (fits, settling run, transistor run, model step run) | 15 min |
| logic, no corners | 7.1 min (21 model cases one at a time and the Icarus cases) | 4 min wall |

No more runs than cores went at once in that run, so a bench's wall time should stand close to
its CPU time, which signoff does not report a bench at a time. Eight corners of the osc, model
and spur benches start together, and the loop bench's corners start once the osc corners end,
3.5 minutes in; the loop bench at fast is the last to end. The benches that stay over the
plan's own budgets stand in `signoff/pending` with their figures.

The whole analog top on transistors costs about 24 ms of CPU for each 2 ps time step in
the loop bench's transistor run (solved with KLU), so a settling loop of 480 ns would still take
hours a corner. The loop bench uses the two runs that the specification allows, each figure
names its run, and the whole run stays the make target `make loop-whole`, which has not been
run yet.

The loop bench and its decks are described in [the loop bench](doc/loop_bench.rst), the noise
budget in [the noise budget](doc/noise_budget.rst), pll_ctrl's registers and sequence in [the
register map](doc/registers.rst), the block ports and the rules for wire loads and junction
areas in [blocks](doc/blocks.rst), the review findings and the runs that cover them in [the
design review](doc/design_review.rst), and every failure met so far in [design
failures](doc/failures.rst).

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the parents `oscillator` and `pll` |
| `rtl/` | pll_ctrl in SystemVerilog: sequencer, Gray counter, count windows, lock detector, integral path and registers |
| `model/` | the behavioural loop (Verilog-A oscillator and filter, the co-simulation wrapper of pll_ctrl) and the noise budget in Python |
| `bench/` | one script or deck a bench (`osc.tcl`, `pll.tcl` for model and loop, `spur.tcl`, `power.tcl`, `logic.tcl`), their decks in folders of the same names, block testbenches under `bench/blocks/`, shared Tcl under `bench/lib/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements, the noise budget and pll_ctrl, with their inputs under `tests/cases/` |
| `doc/` | block interfaces, registers, the noise budget, the design review and the design failures |
