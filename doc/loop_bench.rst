The loop bench
==============

``bench/pll.tcl`` closes the loop at one corner. signoff runs it as two benches: ``model``
(block fits and the behavioural loop) and ``loop`` (the same fits, then the loop on
transistors and its comparison with the model). Every figure it prints comes from a
simulation of that corner's netlists in the same run.

Block fits
----------

The oscillator is simulated on transistors at fixed codes (``bench/loop/osc_fit.sp``: tank,
banks, varactor, coil, vco_buffer with D1's input as load, and ptat for its bias). Each run
counts tank cycles from 1.5 ns on and stops once the count would be complete at 8.4 GHz. Two
coarse codes across the bank give a first guess of the band from ten cycles each (2.8 ns runs),
since 1/f^2 is linear in the coarse capacitance and a band is about 17 MHz wide. Two fine codes
in that band give the fine step and the fine preset with its fraction, and vctrl 50 mV either
side of vcm gives Kvp, from twenty cycles each (4.0 ns runs). In a hand run of the Kvp fit at
typical (schematic), the frequency rose by 1.4 MHz between 1.5 and 3 ns as the tank settled,
and twenty cycles read 0.13 MHz below thirty, which the fine step and Kvp take out as
differences. Every transient uses the
loop's own 2 ps maximum step, so the trapezoidal shift of the tank (13 MHz at 2 ps) is in the
presets.

The pump fits give the up and down currents with vctrl held at vcm, the PFD's clock-to-output
delay and reset pulse, the net charge when both edges arrive together (printed as a time at the
up current), R and the total capacitance on vctrl from an AC run with the varactor's load, and
the varactor's own capacitance on vctrl. The pump transient takes a 5 ps maximum step, which
moved the delays by 0.2 ps at most and the net charge by 0.02 ps against 2 ps in hand runs of
the fit's deck at typical and fast (schematic).

Under signoff the fits run one at a time. ``PLL_JOBS`` allows more ngspice runs at once, and
``make model`` and the review targets ask for four (``MODEL_JOBS``).

The runs
--------

The whole analog top on transistors costs about 12 ms of CPU a 2 ps time step at typical (the
transistor run below), so the 480 ns of the settling run would take close to an hour a corner
on transistors alone. Two runs stand in for it, as the specification allows, and a third, on
the model, gives the transistor run something to be compared with. Every figure names its run.

==================  =================================================================  ======================================
Run                 What is simulated                                                  Figures
==================  =================================================================  ======================================
settling run        ptat, ref_rx, bbpd, the three cml2cmos, pfd and cp on              settle_locked, settle_ns,
                    transistors, pll_ctrl co-simulated, the oscillator and dividers     pfd_offset_ps
                    behavioural and fitted at the corner, about 480 ns, with the
                    window flip-flop as a load of the reference
transistor run      the whole analog top on transistors with the codes held at the    cycles_count_ok, cycles_sign_ok,
                    preset, five reference cycles in lock after pfd_en and ten after   step_gap_pct, end_slope_gap_pct,
                    the step                                                           step_error_pct (against the model)
model step run      the model's Verilog-A oscillator and filter and XSPICE PFD, with   the model's side of the three
                    the transistor run's codes held, its reference edges and its      agreement figures
                    pfd_en, and the tank's drift carried over
==================  =================================================================  ======================================

locked is the AND of settle_locked, cycles_count_ok and cycles_sign_ok, so the locked rows read
both runs.

Where a transistor deck finds no operating point, the bench runs it again with gmin of 1e-10,
1e-11, 1e-12 and 1e-9 S in turn, and last with 1 Gohm from every node to ground, and its log
names the set that served. In the ``signoff sim`` runs of 05a6020 the settling deck took the
third set at typical (two sets failed first, in 37 s), the second at slow and the first at fast.

The transistor run solves with KLU, which took 17 % less time than Sparse in its transient at
typical. Its first set lowers gmin by a factor of two a step, where ngspice lowers it tenfold,
and skips Newton from zero, which never converges in this deck (it stops on a singular matrix or
runs into a NaN in the npn13G2's self-heating). With tenfold steps every KLU set failed at fast,
and the run fell through to Sparse with 1 Gohm on every node, which then loaded every node for
the whole run. In the CI run of cb54d96 that cost nine failed operating points (about 6 minutes)
and Sparse's slower factoring (138 s in the locked pass, against 50 s with KLU in the
``signoff sim`` of 05a6020 at fast). With steps of two the first set served at every corner in
hand runs of the free pass's deck and in those ``signoff sim`` runs. The same set does not help the
settling deck, whose operating point still failed with it at typical (a hand run of its deck).
The older sets follow, with KLU and then with Sparse, because the solver also moves which set
finds an operating point.

Settling run
------------

The run starts from presets with the bias already on, as the sequencer leaves it after its
1.2 us wait (the cold start is the start-up bench's case). The logic's reset is released after
16 clk_ref edges, and the bench then writes COARSE, FINE (code with fraction) and CTRL through
the register port. pfd_en rises on a falling edge of clk_ref, half a period away from the
compared edges. The reference edge of the CTRL write comes from a free-running pass of the
model. The behavioural oscillator is held until a quarter period before the first compared
edge and is then released at the phase that brings its first edge 40 ps late, so the step is
taken as the loop closes. The run ends 0.3 ns after the hundredth reference edge after the
step.

The settling run integrates by gear, the other runs by the trapezoidal rule. Under the
trapezoidal rule it stopped with a timestep too small in bias npn13G2s at slow and fast, and it
holds no LC tank whose frequency gear would pull. Its oscillator (``model/osc_phase.va``) holds
the phase of the divided clock as one integrated state. Integrating a frequency is exact at any
step, where the quadrature pair of ``model/osc.va`` loses frequency under gear with the square
of the step (124 ppm at a 10 ps step, 495 ppm at 20 ps). The bench still runs the oscillator
alone at the run's step (``bench/loop/osc_gear.sp``), takes what it loses as a pre-warp and
checks that a second run comes within 5 ppm of the target. The loss now reads zero.

The quadrature oscillator needed a 10 ps step, and its pre-warp was exact only for the
oscillator alone, because the short steps around the pump's pulses lose less. With the same
codes, the phase oscillator moved pfd_offset_ps by +1.33 ps at typical and +1.49 ps at fast
(``signoff sim`` of d8b299e and 56b40fe against the CI run of cb54d96, schematic) and by
+1.04 ps at slow (a hand run at reltol 3e-4), which is what the old pre-warp had left in the
figure, not the half picosecond estimated before.

The release falls on a breakpoint: the reset source has a last corner at the release time, so
that a time point lies exactly on it. Gear gives a step across the release a share of its
rotation that does not depend on where in the step the release falls, and without the
breakpoint a 50 ps step moved the first compared edge by -10 ps and +7 ps in two runs at
typical. A source of its own for the corner was tried first, and its extra equation made the
operating point at typical fail under the first gmin.

With the oscillator exact, the transistors set the step. ngspice lowers trtol to 1 for the
whole circuit wherever XSPICE devices are present, which holds every edge of the transistor
blocks at a few picoseconds a step. The settling run's option sets give trtol 3
(``xtrtol=3``), the maximum step is 50 ps, and reltol stays at 1e-4. Under trtol 7 the run
stopped with a timestep too small in ptat's core in one of four runs (the ``signoff sim`` of
56b40fe at typical, at 311 ns), while the same deck ran through by hand. Under trtol 3 the deck
went through at all three corners in hand runs (typical in a copy of that ``signoff sim``
folder, 337 s; slow and fast in copies of the branch's own folders, 310 s over 42,018 points
and 384 s over 44,925 points). A run that stops is made again under the plain sets, at trtol
1, which costs the time up to the failure and about ten minutes more. Looser settings saved more time points but stopped in ptat's core or a bias
npn13G2 more often at typical: reltol 1e-3 under trtol 1 (at 318 and 321 ns in three runs out
of four), reltol 3e-4 with trtol 7 (at 55 ns), a 100 ps step with reltol 3e-4 and trtol 7 (at
1 ns), and trtol 14 (at 295 ns). The failure moves with details as small as the order in which
the models are loaded, so a change to these settings must be run at all three corners, and
more than once.

The table gives hand runs of the settling deck at typical, each with the files of the CI run of
cb54d96 and the changes named (schematic, ngspice's analysis time with the other engineers'
runs on the machine).

==========================================  ======  ========  =======  ========  ======  =======
Deck                                        Points  Newton    Time     PFD at    pp      offset
                                                    its.      (s)      step (ps) (ps)    (ps)
==========================================  ======  ========  =======  ========  ======  =======
CI run of cb54d96 (10 ps, trtol 1)          79,752  325,709   969 (1)  38.72     2.94    -0.38
phase oscillator, 50 ps, trtol 1            60,127  276,026   576      38.75     2.84    +0.96
the same at 100 ps                          58,220  271,550   572      38.74     2.83    +0.93
phase oscillator, 50 ps, trtol 3 (2)        44,916  216,604   337      38.07     2.84    +0.83
phase oscillator, 50 ps, trtol 7            36,400  177,310   348      37.54     2.98    +0.88
==========================================  ======  ========  =======  ========  ======  =======

(1) in the CI run, with every bench of the machine running.
(2) in a copy of the ``signoff sim`` folder of d8b299e, where trtol 7 stops at 311 ns.

In ``signoff sim`` of d8b299e at typical the run under trtol 7 stopped at 311 ns after 178 s,
and the run again under trtol 1 took 520 s over 60,076 time points. At fast the run of 56b40fe
went through under trtol 7 in 349 s over 36,604 points (CI run of cb54d96: 1141 s over 83,667).
Slow has not been run with these settings under ``signoff sim``.

Transistor run
--------------

The transistor run holds its codes with sources. Its free pass holds the coarse code of the
band fit and fine code 40, and runs for one reference edge and a period after it, since the
divided clock runs within a nanosecond of the start. The free pass gives the tank's frequency,
from which the fitted fine step sets the held code, and the feedback edges, scaled for the code
change. The locked pass delays the whole reference so that its first edge meets a feedback
edge, and raises pfd_en half a period before it. The loop runs in lock for five reference
cycles, and from the sixth edge on the reference comes 40 ps earlier. That is the 40 ps
reference phase step. The run ends 0.3 ns after the edge that closes the tenth cycle after the
step.

The locked pass starts at the free pass's codes, so that its operating point is the free
pass's own and is found under the same options, and its fine sources move to the held code
0.1 ns into the run, while the tank is still building up. Starting the locked pass from the
free pass's node voltages as nodesets, as the bench did before, took 330 s of the operating
point at typical (``signoff sim`` of commit 7351200), because each of its 2000 Newton
iterations with 1686 nodesets took about 25 times as long as a plain one.

The five cycles in lock give the agreement its baseline and the tank's drift. The tank builds
up from a small imbalance, its swing reaches vctrl through the varactor, and its own frequency
keeps moving as every npn13G2 heats with the kit's thermal network and the slow bias nodes
settle. The bench measures the tank's open-loop error in every cycle, as its mean frequency
less Kvp times vctrl's mean above the pump fit's vcm, against the target. The run's own vcm is
not the reference, because the pump's current returns through R into vcm and moves it by one
to two millivolts, which is the loop's doing and not the tank's. At typical the error ran from
-2.37 MHz in the first cycle after pfd_en to -3.32 MHz in the fifth and -5.39 MHz in the tenth
after the step (``signoff sim`` of commit 087488a, schematic).

Model step run and agreement
----------------------------

The model step run is the behavioural loop on the transistor run's own time axis. Its reference
is a source with the transistor run's clk_ref edges, pfd_en rises where that run's does, and
the coarse and fine codes are held at that run's codes, so neither loop has an integral path.
Its oscillator is released with its first compared edge as late as the transistor run's. The
oscillator runs at the target at vctrl = vpre, plus the tank's drift, which nfine carries as a
code offset. The drift is a straight line fitted to the open-loop errors of the five cycles in
lock and carried on to the end of the run. The cycles after the step are left out of the fit,
because vctrl then carries the loop's correction, and any error in the fitted Kvp would leak
that correction into the drift and hide it from the comparison.

Each run's PFD errors are taken from its own level, the mean of its last two cycles before the
step. step_gap_pct is the largest difference between the two over the ten cycles after the
step, as a share of the step. end_slope_gap_pct is the gap that the two runs' end slopes (a
least-squares line through each run's last five errors) would open over another ten cycles, as
a share of the step, so a model that is still falling where the transistors have flattened
counts against it. step_error_pct, the row's figure, is the larger of the two.

What the model leaves out shows in the end slopes. The transistor loop's correction, vctrl's
mean above vpre in each cycle, rises above the model's in the first cycles after the step and
falls below it from the sixth on: at fast 25.3 mV against 21.9 mV in the third cycle after the
step and 11.6 mV against 16.5 mV in the ninth. About half of the fall is vcm, which ptat holds
and the pump's resistor returns to, swinging from +2.35 mV to -2.40 mV, and the rest is vctrl's
part above vcm, 14.0 mV against the model's 16.5 mV at a larger error. The model drives a fixed
vcm through R and Cr with the pump currents fitted at vcm, so it has neither. Its error keeps
falling by 1.0 ps a cycle where the transistors' has flattened at 31 ps, and at fast
step_error_pct comes to 20.29 %, over the specification's 20 %. Typical shows the same pattern
at a smaller size (26.7 mV against 22.2 mV in the fourth cycle, 12.8 mV against 17.9 mV in the
tenth). These figures are from the transistor and model step runs of ``signoff sim`` of commit
087488a (schematic).

CPU time
--------

Under signoff the bench runs one ngspice at a time, in this order: the oscillator fits, the pump
fits, the model's free pass, the settling run, the transistor run's free and locked passes, and
the model step run. Each run prints a line as it starts, and bench/lib/spice.tcl adds its
simulated time every minute. ``make loop PLL_JOBS=2`` starts the transistor run as soon as the
coarse band is known, beside the rest.

The table gives ngspice's analysis time of each run (elapsed, with other runs on the machine)
and its time points, from ``signoff sim signoff/truquad.toml loop --corner X`` of commit
05a6020, typical and fast side by side and then slow, one ngspice each (schematic). The fits'
row is the wall time of their nine runs, because the pump decks print no analysis time.

==============================  ======================  ======================  ======================
Run                             typical                 slow                    fast
==============================  ======================  ======================  ======================
oscillator and pump fits        101 s, 9 runs           103 s, 9 runs           112 s, 9 runs
model free pass                 13 s                    13 s                    13 s
settling run                    629 s, 79,752 points    562 s, 72,773 points    733 s, 83,667 points
transistor run, free pass       51 s, 3078 points       47 s, 3078 points       59 s, 3078 points
transistor run, locked pass     426 s, 25,848 points    367 s, 26,609 points    514 s, 25,805 points
model step run                  0.2 s                   0.2 s                   0.2 s
whole bench, CPU (wall)         20.9 min (21.1 min)     18.5 min (18.7 min)     23.9 min (24.1 min)
==============================  ======================  ======================  ======================

The bench less its settling run took 10.0, 9.0 and 11.8 minutes wall at typical, slow and fast,
against 13.3, 14.1 and 24.6 in the CI run of cb54d96. Only fast ran differently (its operating
point at once and KLU in place of Sparse), and the rest is the machine's load: at typical the
locked pass took the same 25,848 points and about 103,400 Newton iterations in both runs, in
426 s here and 565 s in CI.

The locked pass is most of what is left. Its every point is taken at the 2 ps maximum step, with
4 Newton iterations a point at typical and 5 at fast, and matrix load takes 80 % of its time. In
2 ns hand runs of its deck at typical, reltol 2e-3, abstol 1e-9 and vntol 1e-4 each changed the
iterations by less than 4 %, so the tolerances do not set them. Two cuts were tried and left
out. With three cycles in lock instead of five the step falls 6.4 ns earlier in the tank's
warm-up, and step_error_pct moved from 12.71 to 13.70 % at typical and from 17.80 to 15.89 % at
fast (the bench in a copy of 2bf9ca5 without the settling run). A 3 ps step ran the free pass
17.6 MHz slower than 2 ps at typical (hand runs of its deck from the CI run of cb54d96), which
would move the held fine code by 14. Of that, 1.2 MHz lies beyond the trapezoidal rule's loss
for an ideal tank, so a held code moved by arithmetic would not take it out.

Before the changes of 087488a the bench took 35.5 CPU minutes at typical (``signoff sim`` of
7351200 on the same machine, two runs at a time): the settling run 904 s, and the transistor run
968 s, of which 330 s went to its operating point from nodesets.

Lock
----

The loop counts as locked when, over its last 64 reference cycles, the oscillator completes
exactly 32 cycles in each reference cycle, the PFD phase error varies by at most 5 ps
peak-to-peak and its mean lies within 15 ps, and the fine code moves by at most one step. The
mean is pfd_offset_ps. In the settling run the behavioural divided clock is counted once a
reference cycle, over cycles centred on the reference edges, and this verdict is
settle_locked. Counted between the reference edges, a loop that settles with its error within
a picosecond of zero reads 2 in the cycle where the error crosses zero and 0 where it crosses
back, which made the pre-warped typical run of f521c25 read as unlocked. The transistor run must show 32 tank cycles
in each of the ten reference cycles after the step (cycles_count_ok), and vctrl rising above
its mean in the cycle before the step with the PFD error falling (cycles_sign_ok). bb must read
0 while the feedback edge is late. A reversed sampler stops the bench with an error, because in
a run this short the integral path moves less than a tenth of a fine step and would not show
it.

Note that pfd_offset_ps of the settling run is not the sampler's decision point. At the
tracking shift of 12 the integral path moves about a fortieth of a fine step in the run's 100
cycles, so the loop settles where the proportional path cancels what is left of the frequency
error: the fine code's dither about its fraction and the pump's net charge at zero phase error.
The loop reaches the sampler's decision point only once the integral path has taken the
frequency error out, thousands of cycles later.

settle_ns is the time from the step until the error stays within 4 ps (10 % of the step) of
its final mean.

Sampler offset
--------------

``tclsh bench/pll.tcl sampler`` finds bbpd's decision point against the PFD's zero
(``bench/loop/sampler.sp``): ref_rx, bbpd, the window flip-flop and the four converters with
ptat's bias, the divided clock at CML levels through D5's 1.2 kOhm as in the settling run, and
the PFD and pump as the converters' load. A free pass finds where the feedback edges fall at
the PFD, and probe runs then move the reference edges around them. The logic's reading of bb
half a period after each edge gives the decision.

A latch can remember its last decision, so the bench finds the decision point twice, after a 1
and after a 0. Every probe edge follows a setting edge whose feedback comes 40 ps early (bb
reads 1) or 40 ps late (bb reads 0), and a setting edge that reads the other bit stops the
bench. The first probe run tries -6, 0 and +6 ps after each sign. Every later run halves both
brackets, or steps 6 ps out where a bracket is still open on one side, until each is at most
0.1 ps wide. That took seven runs at every corner.

The brackets are kept in skews of the reference source, not in PFD errors. The sampler's
kickback moves the converters' edges with its own decision, so two probes close together at
the source can land further apart at the PFD (0.12 ps apart at the source, 0.25 ps apart at
the PFD, at fast before the neutralising devices went in, ``signoff sim`` of commit bd96ac8).
The bracket still closes at the source, where the reference edge is placed. Each decision point is taken midway
between the PFD errors of its two bracketing probes. The bench prints both, and as figures
sampler_offset_ps (their mean) and sampler_history_ps (the point after a 1 less the point after
a 0). The project's configuration holds the offset within +-5 ps and the history within
+-0.5 ps at every corner.

The probe runs step at most 8 ps, 200 a cycle of D5's clock, with trtol at 1, so that the
truncation error shortens the steps on the edges. At typical the bench at 2 ps steps gave
an offset of -1.06 ps and a history of +0.155 ps, against -1.03 and +0.152 ps from the same
netlist at these steps, for twice the CPU time (``signoff sim`` of commit 0329280 with the
steps changed by hand, schematic). A corner took 4.4
minutes of CPU at typical, 4.6 at slow and 5.6 at fast, one ngspice at a time.

=========================================  ======  ======  ======
Decision point (ps of PFD error)           typ     slow    fast
=========================================  ======  ======  ======
after a 1, before neutralising             +2.85   +2.05   +3.25
after a 0, before neutralising             -0.08   -1.91   +1.05
after a 1, with xqns1 and xqns2            -0.95   -2.86   +0.17
after a 0, with xqns1 and xqns2            -1.10   -3.12   +0.09
=========================================  ======  ======  ======

The rows before neutralising are from ``signoff sim`` of commit ab9ff8e, and the others from
commit 39b8a3a at typical and 53f4091 at slow and fast, with the same bbpd, all on the
schematic. The offset is then -1.03, -2.99 and +0.13 ps and the history +0.15, +0.27 and
+0.08 ps. Both points lie within the +-5 ps budget at every corner without moving the clock
replica, so its loads stay at three quarters of the master's.
