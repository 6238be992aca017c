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

Every figure below is from the CI sign-off run of commit 40cb1fc (`signoff run
signoff/truquad.toml` in a clean clone with an empty HOME), at the corner named, unless a note
names another run. That run failed at fast in the loop bench, whose settling deck found no
operating point with any of its four option sets (see the design failures). A fifth set was
added after it, and the loop's figures at fast come from `signoff sim signoff/truquad.toml loop
--corner fast` of that version (note 1). The oscillator, spur, power and loop figures are from
the schematic, since no layout is drawn yet. The model's figures are from the behavioural loop
with its parameters fitted to the schematic's block benches at the same corner. Rows that are
not met or not measured yet stand in `signoff/pending` with their reasons.

| Row of the specification | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| osc_low_end (GHz) | at most 9.75 | 8.903 | 8.520 | 9.331 | osc, schematic |
| osc_high_end (GHz) | at least 10.25 | 11.215 | 10.877 | 11.597 | osc, schematic |
| band_overlap (%) | at least 30 | 81.5 | 76.8 | 78.9 | osc, schematic |
| bandwidth_low, bandwidth_high (MHz) | 3 to 8 | 4.74 | 4.79 | 5.07 | model |
| peaking (dB) | at most 1.5 | 0.02 | 0 | 0 | model |
| jitter (ps rms, I, 10 kHz to 100 MHz) | at most 1.5 (stretch 1.0) | 0.514 | 0.607 | 0.448 | model: noise budget, an estimate from schematic device noise and sensitivities |
| lock_time_stretch (us) | at most 10 (stretch) | 9.10 | 9.10 | 9.10 | model: cold start in auto mode |
| reference_spur (dBc) | at most -40 | -54.4 | -51.9 | -52.2 | spur, schematic |
| power (mW) | at most 100 at typical | 78.9 | | | power, schematic, analog top without the logic |
| lock_typical, lock | locked | locked | locked | locked (1) | loop, schematic and model (two runs) |
| model_agreement (%) | at most 20 | 7.49 | 13.44 | 11.91 (1) | loop: transistor run against the model |
| logic_bench (failures) | 0 | 0 | | | logic, model and Icarus |
| logic_reset (unknown outputs) | 0 | 0 | | | logic, Icarus |
| quadrature, duty_low, duty_high | | | | | the iq bench comes with the drawn divider (pending) |
| setup and hold slack, route_violations | | | | | the flow comes later (pending) |

(1) The CI sign-off run of 40cb1fc gave no loop figure at fast: its settling deck found no operating point with any of the four option sets. After the fifth set was added (commit 3bb3cc5), `signoff sim signoff/truquad.toml loop --corner fast` found one with 1 Gohm shunts (rshunt=1e9) and gave these figures.

Each lock is the settling run (schematic blocks with the oscillator and dividers behavioural and
fitted at the corner) together with the ten-cycle transistor run (schematic), which takes the
reference step after five cycles in lock. model_agreement compares the transistor run with the
model's response to the same step.

The benches print more than the rows. From the same run:

| Figure | typ | slow | fast | Bench |
|---|---|---|---|---|
| fine step over the codes in use (MHz) | 1.11 to 1.33 | 1.03 to 1.52 | 1.01 to 1.21 | osc |
| drift at fixed codes over -40, 27 and 125 C, and over supply +-5 % (MHz) | 6.9 and 1.6 | 4.3 and 1.4 | 16.9 and 1.7 | osc |
| fine reach margin (goal at least 20 %) | 53.1 % | 49.4 % | 26.3 % | osc |
| least tank swing at the codes in use (V peak differential) | 1.05 | 0.97 | 1.03 | osc |
| sampler jitter from the noise budget, injected in the model (ps) | 0.155 | 0.168 | 0.149 | model |
| ripple at fref on vctrl, worst skew of +-10 ps (mV) | 2.68 | 3.76 | 3.08 | spur |
| PFD reset pulse (ns) | 0.42 | 0.59 | 0.30 | spur |
| pump mismatch at vcm -0.1 and +0.1 V (%) | +0.51, -1.09 | +0.48, -1.04 | +0.41, -1.22 | spur |
| settle_ns, pfd_offset_ps | 85.8 ns, +5.18 ps | 78.7 ns, +1.93 ps | 86.1 ns, +2.13 ps (1) | loop: settling run |
| bbpd's decision point against the PFD's zero (ps) | (2) | -2.83 | +2.57 | sampler (`signoff sim ... sampler` of the window flip-flop's version, merged as b38bb56), schematic |
| phase window's edges from clk_fb's rising edge (ns) | -0.798, +0.800 | -0.798, +0.800 | -0.800, +0.797 | window (`make window`, same version), schematic |

(2) At typical the sampler bench stops, because bbpd's decision after a 0 lies 2 to 3 ps below its decision after a 1 (hand runs of the sampler deck, schematic, pending `sampler_history`). Every reading lies within the +-5 ps budget.

Power splits into 76.6 mW from vcc (30.65 mA) and 2.2 mW from vdd (1.86 mA).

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

CI runs every bench at every corner on 8 cores, eight runs at a time, so the wall times below are
those of a shared machine, from the CI sign-off run of commit 40cb1fc. Its spec check took 64
minutes, over the 45 minutes aimed at (pending `ci_time`). The loop bench's corners, the longest
runs, started 14 to 18 minutes in, once the first osc, model and spur runs had finished.
ngspice's analysis time, which the benches print, is elapsed time and grows with the machine's
load.

| Bench | Wall time a corner in CI | Budget in the plan (CPU) |
|---|---|---|
| osc | 14 min (30 transients of 0.7 to 1.4 ns and 4 or 5 probes at 0.5 ps in seven ngspice sessions) | 4 min |
| model, fits and noise budget included | 41 to 47 min | 5 min |
| spur | 9 to 18 min (pump runs at 5 ps steps) | 2 min |
| power, typical only | 15 min | 3 min |
| loop | 45 to 47 min at typical and slow (settling run 1672 to 2073 s, transistor run 2272 to 2329 s of analysis) | 15 min |
| logic, no corners | 12 min (21 model cases, 43.2 min of analysis) | 4 min wall |

The whole analog top on transistors costs 40 to 55 ms of CPU for each 2 ps time step (the
loop bench's transistor run, with other benches running), so a settling loop of 480 ns would
take hours a corner. The loop bench uses the two runs that the specification allows, each
figure names its run, and the whole run stays the make target `make loop-whole`, which has not
been run yet. Every bench over its budget stands in `signoff/pending`.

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
