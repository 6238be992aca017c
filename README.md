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

Every figure below is from the CI sign-off run of commit 6c119e6 (`signoff run
signoff/truquad.toml` in a clean clone), at the corner named, unless another run is named.
Its osc, model and logic benches and their circuits are unchanged since then; the spur, power
and loop decks were mended after it, as notes (1) and (2) say.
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
| reference_spur (dBc) | at most -40 | -54.5 | -52.1 | -52.1 (1) | spur, schematic |
| power (mW) | at most 100 at typical | 73.0 (1) | | | power, schematic, analog top without the logic |
| lock_typical, lock | locked | locked (2) | locked (2) | locked (2) | loop, schematic and model (two runs) |
| model_agreement (%) | at most 20 | 27.97 (2) | 8.08 (2) | 34.67 (2) | loop: transistor run against the model (missed, pending) |
| logic_bench (failures) | 0 | 3 | | | logic, model and Icarus (three listed misses, pending) |
| logic_reset (unknown outputs) | 0 | 0 | | | logic, Icarus |
| quadrature, duty_low, duty_high | | | | | the iq bench comes with the drawn divider (pending) |
| setup and hold slack, route_violations | | | | | the flow comes later (pending) |

(1) The CI sign-off run stopped on an ngspice failure in the spur bench's pump deck at fast and
printed the power deck's oscillator 100 MHz off lock, with the codes of the bank before its
resize. Both were mended after it, and these figures are from `signoff sim
signoff/truquad.toml spur --corner fast` and `... power --corner typ` of this version. Power
splits into 70.9 mW from vcc (28.36 mA) and 2.1 mW from vdd (1.75 mA), with the oscillator at
10.0022 GHz and the PFD error within 7 ps over the measuring window.

(2) In the CI sign-off run the loop bench's transistor free pass found no operating point at
slow and fast. With gmin raised in the loop decks, `signoff sim signoff/truquad.toml loop
--corner C` of this version locked at all three corners and gave these figures (typical gave
the same as in the CI run, 27.96 %). Each lock is the settling run (schematic blocks with the
oscillator and dividers behavioural and fitted at the corner) together with the ten-cycle
transistor run (schematic), and model_agreement compares the transistor run with the model.

The benches print more than the rows. From the same run:

| Figure | typ | slow | fast | Bench |
|---|---|---|---|---|
| fine step over the codes in use (MHz) | 1.13 to 1.32 | 1.05 to 1.50 | 1.00 to 1.23 | osc |
| drift at fixed codes, -40 to 125 C and supply +-5 % (MHz) | 6.3 and 1.6 | 4.9 and 1.4 | 8.2 and 1.6 | osc |
| fine reach margin (goal at least 20 %) | 55.5 % | 48.8 % | 46.6 % | osc |
| least tank swing at the codes in use (V peak differential) | 1.06 | 0.97 | 1.03 | osc |
| sampler jitter from the noise budget, injected in the model (ps) | 0.157 | 0.170 | 0.150 | model |
| ripple at fref on vctrl, worst skew of +-10 ps (mV) | 2.65 | 3.68 | 3.12 (1) | spur |
| PFD reset pulse (ns) | 0.42 | 0.59 | 0.30 (1) | spur |
| pump mismatch at vcm -0.1 and +0.1 V (%) | +0.51, -1.09 | +0.47, -1.05 | +0.41, -1.22 (1) | spur |
| settle_ns, pfd_offset_ps | 96.9 ns, +5.23 ps (2) | 81.5 ns, +1.88 ps (2) | 86.4 ns, +2.56 ps (2) | loop: settling run |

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
`make model` (the model bench at one corner), `make startup` (the cold start of the always-on
path), `make sampler` (bbpd's decision point), `make review` (the DR1 and DR2 model runs),
`make review-dr8`, `make logic-sweep` (the band search around the model) and `make synth`.

## CPU time

CI runs every bench at every corner at once on 8 cores, so the wall times below are those of
a shared machine. They are from the CI sign-off run of this version, which took 46.6 minutes in
all with the loop bench stopping early at slow and fast (so a whole run takes longer, pending
`ci_time`).

| Bench | Wall time a corner in CI | Budget in the plan (CPU) |
|---|---|---|
| osc | 17 to 18 min (29 transients of 2.1 ns at 0.5 ps, about 31 CPU min) | 4 min |
| model, fits and noise budget included | 26 to 30 min | 5 min |
| spur | 15 to 17 min | 2 min |
| power, typical only | 12 min (382 s of analysis alone) | 3 min |
| loop | 29 min at typical | 15 min |
| logic, no corners | 12 min (16 model cases, 35 CPU min) | 4 min wall |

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
| `bench/` | one script or deck a bench (`osc.tcl`, `pll.tcl` for model and loop, `spur.tcl`, `power.sp`, `logic.tcl`), their decks in folders of the same names, block testbenches under `bench/blocks/`, shared Tcl under `bench/lib/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements, the noise budget and pll_ctrl, with their inputs under `tests/cases/` |
| `doc/` | block interfaces, registers, the noise budget, the design review and the design failures |
