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

Every figure below is from the CI sign-off run of commit 28086db (`signoff run
signoff/truquad.toml` in a clean clone with an empty HOME), at the corner named. The
oscillator, spur, power and loop figures are from the schematic, since no layout is drawn yet.
The model's figures are from the behavioural loop with its parameters fitted to the
schematic's block benches at the same corner. Rows that are not met or not measured yet stand
in `signoff/pending` with their reasons.

| Row of the specification | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| osc_low_end (GHz) | at most 9.75 | 8.899 | 8.513 | 9.328 | osc, schematic: simulated at coarse 127, fine 80 |
| osc_high_end (GHz) | at least 10.25 | 11.208 | 10.866 | 11.593 | osc, schematic: simulated at coarse 0, fine 0 |
| band_overlap (%) | at least 30 | 81.6 | 79.3 | 82.6 | osc, schematic: the worst pair simulated |
| bandwidth_low, bandwidth_high (MHz) | 3 to 8 | 4.71 | 4.82 | 5.34 | model |
| peaking (dB) | at most 1.5 | 0 | 0 | 0 | model |
| jitter (ps rms, I, 10 kHz to 100 MHz) | at most 1.5 (stretch 1.0) | 0.515 | 0.610 | 0.446 | model: noise budget, an estimate from schematic device noise and sensitivities |
| lock_time_stretch (us) | at most 10 (stretch) | 9.10 | 9.10 | 9.10 | model: cold start in auto mode |
| reference_spur (dBc) | at most -40 | -54.7 | -53.1 | -51.8 | spur, schematic, Kvp at the top code in use |
| power (mW) | at most 100 at typical | 78.9 | | | power, schematic, analog top without the logic |
| lock_typical, lock | locked | locked | locked | locked | loop: settling run and transistor run, each part below |
| model_agreement (%) | at most 20 | 11.45 | 7.09 | 20.31, missed | loop: transistor run against the model with the same codes held |
| logic_bench (failures) | 0 | 0 | | | logic, model and Icarus |
| logic_reset (unknown outputs) | 0 | 0 | | | logic, Icarus |
| quadrature, duty_low, duty_high | | | | | the iq bench comes with the drawn divider (pending) |
| setup and hold slack, route_violations | | | | | the flow comes later (pending) |

The project's own configuration holds four more rows. Each part of the lock is a row of its own
(settle_lock for the settling run's 64-cycle rule, cycles_count and cycles_sign for the
transistor run's count and the sign of its correction), all met at every corner, and
reach_margin holds the fine reach left for drift at 20 % of the reach at least (55.5, 60.0 and
28.9 %).

model_agreement misses at fast. The model's step run now holds the transistor run's codes,
runs on its reference edges with the tank's drift carried as a line, and each run is taken from
its own level before the step, with the end slopes compared. From the sixth cycle after the
step the transistor loop's correction falls about 5 mV below the model's. About half of it is
ptat's vcm, which swings by +-2.4 mV under the pump's current, and the rest is the pump's net
charge falling as the error grows. The model's filter has neither yet. A second attempt that gave the model's step run vcm's
fitted source impedance moved the figure to 20.77 % and was not kept (pending, with both
attempts in the design failures).

Each lock is the settling run (schematic blocks with the oscillator and dividers behavioural and
fitted at the corner) together with the ten-cycle transistor run (schematic), which takes the
reference step after five cycles in lock. model_agreement compares the transistor run with the
model's response to the same step.

The benches print more than the rows. From the same run:

| Figure | typ | slow | fast | Bench |
|---|---|---|---|---|
| fine step over the codes in use (MHz) | 1.16 to 1.32 | 1.21 to 1.36 | 1.03 to 1.21 | osc |
| drift at fixed codes over -40, 27 and 125 C, and over supply +-5 % (MHz) | 6.9 and 1.6 | 4.3 and 1.4 | 16.9 and 1.7 | osc |
| least tank swing at the codes in use at each end of the range (V peak differential) | 1.04 | 0.93 | 1.02 | osc |
| sampler jitter from the noise budget, injected in the model (ps) | 0.155 | 0.168 | 0.147 | model |
| Kvp at the code serving 10.25 GHz (MHz/V) | 458.9 (coarse 42, fine 34) | 458.9 (coarse 24, fine 39) | 497.1 (coarse 65, fine 41) | spur |
| ripple at fref on vctrl, worst skew of +-10 ps, settled (mV) | 2.50 | 3.01 | 3.24 | spur |
| PFD reset pulse (ns) | 0.42 | 0.59 | 0.30 | spur |
| pump mismatch at vcm -0.1 and +0.1 V (%) | +0.51, -1.09 | +0.47, -1.05 | +0.41, -1.22 | spur |
| settle_ns, pfd_offset_ps | 97.6 ns, -0.31 ps | 93.3 ns, -3.67 ps | 100.2 ns, -3.08 ps | loop: settling run |
| bbpd's decision point against the PFD's zero (ps) | (1) | -2.83 | +2.57 | sampler (`signoff sim ... sampler` of the window flip-flop's version, merged as b38bb56), schematic |
| phase window's edges from clk_fb's rising edge (ns) | -0.798, +0.800 | -0.798, +0.800 | -0.800, +0.797 | window (`make window`, same version), schematic |

Kvp reads the same at typical and slow. ngspice prints the .meas times with six digits, which
sets Kvp in steps of about 0.3 % (0.03 dB of spur), and both corners run the pair at the same
frequency near 10.25 GHz.

(1) At typical the sampler bench stops, because bbpd's decision after a 0 lies 2 to 3 ps below its decision after a 1 (hand runs of the sampler deck, schematic, pending `sampler_history`). Every reading lies within the +-5 ps budget.

The power bench takes the coarse and fine codes from the corner's oscillator fit (coarse 55,
fine 34 at typical) and fails unless the loop is at rest over its window (PFD error -1.19 ps on
average, drifting -1.31 ps over the cycle). Power splits into 76.69 mW from vcc (30.68 mA) and
2.23 mW from vdd (1.86 mA).

The noise budget by source, the bank Q and the Leeson check are in [the noise budget](doc/noise_budget.rst).
The cold start of the always-on path (`make startup`, transistors and co-simulated logic) at
typical, slow and fast, at slow with -40 C, and at fast with 125 C at 2.625 V and at 2.375 V,
shows clk_ctrl running for 5 cycles before bias_en rises at 0.211 us in every run (bench
startup of the version before the vvar change, schematic). Every CML tail keeps at least 0.42 V
at ss, -40 C and 2.375 V (bench/blocks/headroom.sp, same version).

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
runs one ngspice at a time. The whole .ci/run of a clean clone of 28086db, with an empty HOME, took
29.1 minutes of wall time and 116 CPU minutes (user and system time of every process), within
both. Its spec check took 28.0 minutes, and make all with make test about a minute.

| Bench | Wall time a corner in that run | Budget in the plan (CPU) |
|---|---|---|
| osc | 4.3 to 4.5 min (39 or 40 transients at 1 ps, drift runs at 0.5 ps, probes, four sessions) | 4 min |
| model, fits and noise budget included | 5.3 to 6.8 min (fits, noise decks, two transfer runs and the cold start) | 5 min |
| spur | 3.3 to 6.7 min (code search, Kvp pair, pump runs and two ripple runs, 10 ps steps) | 2 min |
| power, typical only | 2.2 min (fit, free pass, one reference cycle in lock) | 3 min |
| loop | 19.5 to 22.7 min (fits, settling run, transistor run, model step run) | 15 min |
| logic, no corners | 5.6 min (21 model cases one at a time and the Icarus cases) | 4 min wall |

No more runs than cores went at once in that run, so a bench's wall time should stand close to
its CPU time, which signoff does not report a bench at a time. The
loop bench's corners start once the first osc, model and spur runs free their places, four to
five minutes in, and the loop bench at fast is the last to end. The benches that stay over the plan's
own budgets stand in `signoff/pending` with their figures.

The whole analog top on transistors costs about 12 to 15 ms of CPU for each 2 ps time step in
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
