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

The whole loop on transistors costs 40 to 55 ms of CPU a time step (the transistor run at
typical, with the machine's other benches running), so a 480 ns run at 2 ps would take three
hours or more a corner. Two runs stand in for it, as the specification allows,
and every figure names its run.

==================  =================================================================  ===================================
Run                 What is simulated                                                  Figures
==================  =================================================================  ===================================
settling run        ptat, ref_rx, bbpd, the three cml2cmos, pfd and cp on              locked (with the transistor run),
                    transistors, pll_ctrl co-simulated, the oscillator and dividers     settle_ns, pfd_offset_ps
                    behavioural and fitted at the corner, about 470 ns, with the
                    window flip-flop as a load of the reference
transistor run      the whole analog top on transistors with the codes held at the    locked (count and sign),
                    preset, five reference cycles in lock after pfd_en and ten after   step_error_pct (against the model)
                    the step
model step run      the model: Verilog-A oscillator and filter, XSPICE PFD and         step_error_pct (reference)
                    sampler, pll_ctrl co-simulated, started as the transistor run
                    and with its oscillator at that run's own frequency
==================  =================================================================  ===================================

Where a transistor deck finds no operating point, the bench runs it again with gmin of 1e-10,
1e-11, 1e-12 and 1e-9 S in turn, and last with 1 Gohm from every node to ground, and its log
names the set that served. At fast the settling deck needs the last set.

Every run starts from presets with the bias already on, as the sequencer leaves it after its
1.2 us wait (the cold start is the start-up bench's case). In the settling run and the model
step run the logic's reset is released after 16 clk_ref edges, and the bench then writes
COARSE, FINE (code with fraction) and CTRL through the register port. pfd_en rises on a falling
edge of clk_ref, half a period away from the compared edges. The reference edge of the CTRL
write comes from a free-running pass of the model. The behavioural oscillator is held until a
quarter period before the first compared edge and then released at a chosen phase. In the
settling run that phase brings its first edge 40 ps late, so the step is taken as the loop
closes.

The transistor run holds its codes with sources. Its free pass holds the coarse code of the
first guess and fine code 40, and runs for one reference edge and a period after it; the
divided clock runs within a nanosecond of the start. The free pass gives the tank's frequency,
from which the fitted fine step sets the held code, and the feedback edges, scaled for the code
change. The locked pass delays the whole reference so that its first edge meets a feedback
edge, and raises pfd_en half a period before it. The loop runs in lock for five reference
cycles, and from the sixth edge on the reference comes 40 ps earlier. That is the 40 ps
reference phase step. The run ends just after the edge that closes the tenth cycle after the
step, and its operating point starts from the free pass's node voltages. The model step run
starts the same way: its oscillator is released with its first edge as late as the transistor
run's first compared edge, and the reference steps 40 ps earlier five cycles later.

The five cycles in lock are there because the first cycles after the operating point are not
a clean start. The tank builds up from a small imbalance, and its swing reaches vctrl through
the varactor, so vctrl sat 5 mV above vcm before pfd_en at typical in the CI sign-off run, and the
tank's own frequency keeps moving as every npn13G2 heats with the kit's thermal network (rth
times cth is about 5 ns). The free pass can't see where the tank ends, so the transistor run
holds a code that leaves it some way from the target. The bench measures that error in every
cycle from pfd_en to the tenth after the step, as the tank's mean frequency less Kvp times
vctrl's mean above the pump fit's vcm, and runs the model step run with its oscillator at the
mean of it. The model's oscillator runs at its preset with vctrl at that same vcm. The run's own
vcm is not the reference, because the pump's current returns through R into vcm and moves it
by one to two millivolts, which is the loop's doing and not the tank's. For example, the
transistor run at slow measured -2.05 MHz in the first cycle after pfd_en and -3.35 MHz in the
tenth after the step, -2.59 MHz on average (loop bench run, schematic).

What the model leaves out shows in the last cycles after the step. The tank's own frequency
keeps falling as it heats, by 3.0 MHz over the run at typical, 3.6 MHz at fast and 1.3 MHz at
slow, while the model's oscillator holds the mean. vcm, which the model holds still, rises by up
to 2.4 mV while the pump's net charge flows into it and then swings back, and the pump's net
charge through R falls from about 1.1 times the fitted pump's in the first cycles after the
step to about 0.7 times in the last. These figures were read from the transistor runs' vctrl
and vcm in the loop bench runs at the three corners (schematic).

The settling run integrates by gear, the other runs by the trapezoidal rule. Under the
trapezoidal rule the settling run stopped with a timestep too small in bias npn13G2s at slow
and fast, and it holds no LC tank whose frequency gear would pull. Gear's cost there is a
frequency error of the behavioural oscillator, run alone at the settling run's 10 ps maximum
step (``bench/blocks/osc_model_method.sp``): 9.99876 GHz for 10 GHz, against 9.99968 GHz under
the trapezoidal rule.

CPU time
--------

The transistor run starts as soon as the coarse band is known and keeps one core to the end.
The other core runs the rest of the fits one at a time, the model's free pass and the settling
run. Between those runs the bench starts the transistor run's locked pass once its free pass has
ended and the fine step is known. The model step run follows both.

==========================  ===================  ===================  ===================
Run                         typical              fast                 slow
==========================  ===================  ===================  ===================
transistor run, free pass   129 s, 3078 points   185 s, 3078 points   164 s, 3078 points
transistor run, locked      999 s, 26392 points  1349 s, 26350 points 1554 s, 26460 points
settling run                1331 s, 80136 points 1704 s, 83638 points 2470 s, 72811 points
model step run              63 s                 95 s                 98 s
whole bench, wall           29 min               37 min               50 min
==========================  ===================  ===================  ===================

These are ngspice's analysis times in the loop bench runs with two runs at once, with the other
benches of the machine running beside them. The settling run is the longest, and its first
160 ns, before the oscillator's release, hold a quarter of its time points. Each of the five
cycles in lock adds about 1600 time points to the transistor run, which still ends before the
settling run.

Lock
----

The loop counts as locked when, over its last 64 reference cycles, the oscillator completes
exactly 32 cycles in each reference cycle, the PFD phase error varies by at most 5 ps
peak-to-peak and its mean lies within 15 ps, and the fine code moves by at most one step. The
mean is pfd_offset_ps. In the settling run the behavioural divided clock is counted once a
reference cycle. The transistor run must also show 32 tank cycles in each of the ten reference
cycles after the step, vctrl rising above its mean in the cycle before the step, the PFD error
falling, and bb reading 0 while the feedback edge is late. A reversed sampler stops the bench with an error, because in a run this short the
integral path moves less than a tenth of a fine step and would not show it.

Note that pfd_offset_ps of the settling run is not the sampler's decision point. At the
tracking shift of 12 the integral path moves about a fortieth of a fine step in the run's 100
cycles, so the loop settles where the proportional path cancels what is left of the frequency
error: the behavioural oscillator's gear error (about 1.2 MHz) and the pump's net charge at zero
phase error. The loop reaches the sampler's decision point only once the integral path has
taken the frequency error out, thousands of cycles later.

settle_ns is the time from the step until the error stays within 4 ps (10 % of the step) of
its final mean. step_error_pct is the largest difference between the transistor run's and the
model step run's PFD errors over the ten cycles after the step, as a share of the step. Both
runs start alike, so the errors are compared as they are, with no baseline taken off.

Sampler offset
--------------

``tclsh bench/pll.tcl sampler`` finds bbpd's decision point against the PFD's zero
(``bench/loop/sampler.sp``): ref_rx, bbpd, the window flip-flop and the four converters with
ptat's bias, the divided clock at CML levels through D5's 1.2 kOhm as in the settling run, and
the PFD and pump as the converters' load. A free pass finds where the feedback edges fall at the PFD. A second pass
moves the reference edge by a skew from -16 to +16 ps in 2 ps steps, taken alternately from both
ends, and the logic's reading of bb half a period later gives the decision. The offset printed
is midway between the latest feedback edge read as early and the earliest read as late, as a PFD
error.

With the ±8 ps sweep that the deck first used, the decision point came out at -2.3 ps at
typical and +3.6 ps at fast, and at slow bb read 0 down to -7.1 ps, so the point lies beyond
the sweep there (sampler deck, schematic). The ±16 ps sweep is there to find it.
