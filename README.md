# truquad-clock

truquad-clock is a 10 GHz LC PLL for IHP SG13G2. It multiplies a differential 312.5 MHz
reference by 32 in an npn13G2 class-B oscillator, and its first CML divide-by-2 gives the
forwarded 5 GHz I and Q clocks of a die-to-die link. The loop is hybrid. A tri-state PFD and a
proportional charge pump drive an AC-coupled MOS varactor through a resistor, and a CML
bang-bang sampler feeds a digital integral path that moves a unary fine bank through
first-order delta-sigma dither. There is no integrating capacitor and nothing to leak.

```
 refp/n ──► ref_rx ──┬──────────────► bbpd (samples fb on ref edge) ──► cml2cmos ──► bb ──┐
                     └─► cml2cmos ─► clk_ref ─┬─► pfd ─► cp (R, Cr) ─► vctrl              │
                                              │                          │                 ▼
                                              │     coarse[6:0] ◄─── pll_ctrl (SystemVerilog, clk_ctrl = clk_ref/4)
                                              │     fine[63:0]  ◄───   integral + delta-sigma
                                              ▼                          │
 coil ═ vco_core ═ bank_coarse ═ bank_fine ═ varactor ◄─ vctrl           │ clk_fb
        │                                                                │
        └─► vco_buffer ─► div2_iq (D1) ─┬─► I, Q buffers ─► ip/in, qp/qn (100 fF per side)
                                        └─► div2 D2 ─► D3 ─► D4 ─► D5 ─┬─► bbpd data
                                                                       └─► cml2cmos ─► clk_fb
 ptat ──► bias currents and reference voltages for every block
```

## Results

Every figure below is from the CI sign-off run of this version (`signoff run
signoff/truquad.toml` in a clean clone), at the corner named, unless another run is named.
The oscillator, spur, power and loop figures are from the schematic (no layout is drawn yet);
the model's figures are from the behavioural loop with its parameters fitted to the
schematic's block benches at the same corner. Rows that are not met or not measured yet stand
in `signoff/pending` with their reasons.

| Row of the specification | Limit | typ | slow | fast | Bench |
|---|---|---|---|---|---|
| osc_low_end (GHz) | at most 9.75 | 8.902 | 8.519 | 9.329 | osc, schematic |
| osc_high_end (GHz) | at least 10.25 | 11.214 | 10.877 | 11.596 | osc, schematic |
| band_overlap (%) | at least 30 | 81.9 | 77.0 | 77.7 | osc, schematic |
| bandwidth_low, bandwidth_high (MHz) | 3 to 8 | 4.76 | 4.78 | 5.37 | model |
| peaking (dB) | at most 1.5 | 0.03 | 0 | 0 | model |
| jitter (ps rms, I, 10 kHz to 100 MHz) | at most 1.5 (stretch 1.0) | 0.543 | 0.583 | 0.484 | model: noise budget, an estimate from schematic device noise and sensitivities |
| lock_time_stretch (us) | at most 10 (stretch) | 9.10 | 9.10 | 9.10 | model: cold start in auto mode |
| reference_spur (dBc) | at most -40 | -54.5 | -52.1 | @SPURFAST@ | spur, schematic |
| power (mW) | at most 100 at typical | @POWER@ | | | power, schematic, analog top without the logic |
| lock_typical, lock | locked | @LOCKT@ | @LOCKS@ | @LOCKF@ | loop, schematic and model (two runs) |
| model_agreement (%) | at most 20 | @AGT@ | @AGS@ | @AGF@ | loop: transistor run against the model (missed, pending) |
| logic_bench (failures) | 0 | 3 | | | logic, model and Icarus (three listed misses, pending) |
| logic_reset (unknown outputs) | 0 | 0 | | | logic, Icarus |
| quadrature, duty_low, duty_high | | | | | the iq bench comes with the drawn divider (pending) |
| setup and hold slack, route_violations | | | | | the flow comes later (pending) |

The benches print more than the rows. From the same run:

| Figure | typ | slow | fast | Bench |
|---|---|---|---|---|
| fine step over the codes in use (MHz) | 1.13 to 1.32 | 1.05 to 1.50 | 1.00 to 1.23 | osc |
| drift at fixed codes, -40 to 125 C and supply +-5 % (MHz) | 6.3 and 1.6 | 4.9 and 1.4 | 8.2 and 1.6 | osc |
| fine reach margin (goal at least 20 %) | 55.5 % | 48.8 % | 46.6 % | osc |
| least tank swing at the codes in use (V peak differential) | 1.06 | 0.97 | 1.03 | osc |
| sampler jitter from the noise budget, injected in the model (ps) | @SJT@ | @SJS@ | @SJF@ | model |
| ripple at fref on vctrl, worst skew of +-10 ps (mV) | 2.65 | 3.68 | @RIPF@ | spur |
| PFD reset pulse (ns) | 0.42 | 0.59 | @RESF@ | spur |
| pump mismatch at vcm -0.1 and +0.1 V (%) | +0.51, -1.09 | +0.47, -1.05 | @MISF@ | spur |
| settle_ns, pfd_offset_ps | @SETT@ | @SETS@ | @SETF@ | loop: settling run |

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
Icarus Verilog 13, Tcl 8.6 with tcllib, and the IHP SG13G2 kit under `$PDK_ROOT`):

| Command | What it does |
|---|---|
| `make loop` | builds the models and the co-simulated logic, then runs the loop bench at the typical corner: the loop locking on transistors |
| `make test` | builds the same and runs every test of the measurements and the logic |

The project needs the sign-off command `signoff`, which judges every row of the specification
over the corners (`signoff run signoff/truquad.toml`). Its last line is the verdict, and only
SIGNOFF PASS is signed off. Rows that are not met yet are listed, each with its reason, in
`signoff/pending`, which CI prints. `make startup` runs the cold start of the always-on path,
and `make model` the behavioural loop alone.

## CPU time

The whole analog top on transistors costs about 37 ms of CPU for each 2 ps time step (the
transistor run of the loop bench at typical: 863 s over 23,499 steps for 47 ns). The 480 ns of a
settling loop would take about 240,000 steps, or about 2.5 hours a corner, so the loop bench
uses the two runs that the specification allows and each figure names its run. The whole run
stays the make target `make loop-whole`, which has not been run yet.

| Run of the loop bench at typical | Simulated | Steps | CPU |
|---|---|---|---|
| transistor free pass, 2 ps maximum step | 11.4 ns | 5,751 | 230 s |
| transistor run, 2 ps maximum step | 47 ns | 23,499 | 863 s |
| settling run, 10 ps maximum step, gear | 483 ns | 58,432 | 853 s |
| the whole loop bench, fits and model included | | | 32.4 min of ngspice analysis over 14 runs, 21.9 min wall beside the fast corner's run |

The loop bench is over its 15-minute budget, which stands in `signoff/pending`.

The loop bench and its decks are described in [the loop bench](doc/loop_bench.rst), the block
ports and the rules for wire loads and junction areas in [blocks](doc/blocks.rst), the review
findings and the runs that cover them in [the design review](doc/design_review.rst), and every
failure met so far in [design failures](doc/failures.rst).

## Repository

| Folder | Contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block, and the parents `oscillator` and `pll` |
| `rtl/` | pll_ctrl in SystemVerilog |
| `model/` | the behavioural loop: Verilog-A oscillator and filter, and the co-simulation wrapper of pll_ctrl |
| `bench/` | the loop bench `pll.tcl`, its decks under `bench/loop/` and the block testbenches under `bench/blocks/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the waveform measurements and of pll_ctrl |
| `doc/` | block interfaces, the design review and the design failures |
