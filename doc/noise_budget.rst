The noise budget
================

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the
jitter row is an estimate. ``model/noise_budget.py`` combines the oscillator's impulse
sensitivity function (ISF), measured with charge kicks in one transient, with ``.noise``
results of every block at points of its cycle, and shapes each source by the loop's transfer
functions. Every figure it gives is an estimate from schematic device noise and
sensitivities. The jitter of a noiseless run is never used as random jitter.

``noise::budget`` in ``bench/lib/noise.tcl`` runs the decks under ``bench/noise`` at one
corner, each in its own run folder, and then the Python budget. It takes the loop bench's fits
(the ``osc`` and ``pump`` dicts of ``pll::fits``), the tracking shift 12, N = 32 and
fref = 312.5 MHz, and returns jitter_ps, each source's share and the sampler jitter.

The runs
--------

====================  ====================================================================  =================
Deck                  What is simulated                                                     Result
====================  ====================================================================  =================
``osc_isf.sp``        oscillator (coil, banks at the fitted codes, varactor at vcm, core,   ISF, amplitude,
                      ptat) with vco_buffer and 25 fF a side as load, 20 kicks of 10 fC     held points,
                      into tp and out of tn, one every 4.38 periods, then 0.2 mA more       tail pushing
                      tail current for 1.4 ns, 2 ps maximum step
``chain_settle.sp``   the circuit of ``chain_tran.sp`` from zero (uic), supplies, enables   node voltages for
                      and the reference's resting levels ramped up over 5 ns, 60 ns by      the chain deck's
                      gear at a 100 ps maximum step                                         nodesets
``chain_tran.sp``     the same oscillator driving vco_buffer, D1 with its I/Q loads, D2     input levels,
                      to D5, ref_rx from a 50 ohm source with 30 ps edges, bbpd and the     time weights,
                      three converters, 2.2 ns at 2 ps                                      edge slopes
``osc_noise.sp``      the oscillator with tp and tn held at 16 points of its cycle, the     noise current
                      bases and the tail held at DC only (10 H), the sum of the pair's      into the tank,
                      currents at the point a quarter cycle on, and the tank alone with     tail current,
                      the core off                                                          tank admittance
``cml_*.sp``          ref_rx, clk_ref converter, bbpd, vco_buffer, D1, D2 to D5 and the     output noise at
                      clk_fb converter, each loaded by its next stage, inputs held at       five levels
                      five levels across a transition, biased from a noiseless PTAT
                      current
``pump_noise.sp``     cp with ptat and the varactor's load, up and down both low, then      noise across the
                      both high, with every device's sources kept                           varactor, pump
                                                                                            flicker
``bank_q.sp``         one fine cell at the oscillator frequency, switch off and on          cell C and Q
``pfd_tran.sp``       pfd driven through sg13g2 inverters from 30 ps edges, fb 20 ps after  PFD node voltages
                      ref, the pump as load, 2 ps maximum step
``pfd_noise.sp``      the same pfd with every node pinned to its transient voltage at five  noise current and
                      instants of each stage that times UP, the stage's input and output    charging current
                      held                                                                  of each stage
====================  ====================================================================  =================

The kicks walk across the cycle by a golden fraction of a period, so they cover it evenly
whatever the oscillator's actual frequency. The rising zero crossings of the tank are fitted
with a slow cubic drift plus one step after each kick, leaving out the two periods after a kick
while the amplitude recovers. The steps, divided by the kick's charge, give the ISF in rad/C.

After the last kick the tail takes 0.2 mA more, drawn from the emitter node, for 1.4 ns. The
tank's frequency is fitted over the last 0.6 ns before, on and after the step, and the step in
frequency over the outer two windows' mean, per ampere, is the tail pushing. A kick or a change
of tail current leaves the frequency settling for about 1 ns, so the first 0.8 ns of each window
is left out. The ISF fit and the amplitude stop where the step begins.

At fast, Newton found no operating point of ``chain_tran.sp`` from zero. Gmin and source
stepping failed with the fast models at -40, 27 and 125 C alike, and the transient operating
point stopped on a timestep too small. The chain deck therefore starts its operating point from
nodesets, every node voltage at the end of ``chain_settle.sp``, which runs the same circuit
(``chain.spice``) from zero with the supplies ramped up, as a cold start would. ptat starts
near 25 ns and the dividers' bias is within 2 % of its final value by 40 ns. vcm and the
oscillator's tail are still rising at 60 ns, and Newton finishes them from there. Every corner
runs the chain deck this way, and the transient itself is unchanged. Since bbpd's clock passes
through a copy of its master latch, even those nodesets leave no operating point at fast under
the default gmin, so the budget tries a short list of solver options in turn (gmin of 1e-11 S
served at fast in the CI sign-off run of bc1de25). The first set skips direct Newton and solves
with KLU, which finds the point by gmin stepping at typical and slow. At fast it fails after
about 11 s, and the next set (Newton's limit at 100, the default solver) finds the point by the
transient operating point, as before.

The sampler's levels are held across a feedback edge that falls in the master's track phase,
which ends at the reference's rising edge (1 ns into the run). Where the feedback edges fall
outside that phase after 0.6 ns, the master holds one level, and the chain runs again with the
reference edge 0.25 ns after the first feedback edge past 0.75 ns. At fast this put the
reference at 2.19 ns (model bench run of da528c5).

A latch with its clock held part-way has no operating point that Newton finds from zero, so
the latch nodes of every divider and of the sampler are pinned to their state in
``chain_tran.sp`` through 10 H inductors. The inductors hold the DC point and leave the nodes
free at the noise frequencies. The converters are loaded by an inverter in place of the
flip-flop's clock pin for the same reason. Every CML stage under test has its own deck and
ngspice run (``cml_rx.sp`` to ``cml_cfb.sp``). Stages that shared a deck shared every operating
point, so the hardest of them (D5 with the sampler as load, about 1100 gmin iterations a level)
set the iterations of all. With ptat in
the CML decks the sampler's operating point failed at slow, so they bias every stage from a
noiseless 100 uA PTAT current. ptat's noise on ib moves a stage's tail in common mode, which
the stage rejects at its crossing. The pump and oscillator decks keep ptat, whose vcm and icp
noise reach vctrl directly.

From noise to jitter
--------------------

The oscillator's open-loop phase noise is

.. math::

   S_\phi(f) = \frac{\overline{h(x)^2 S_d(x, f_0)} / 4 + (2\pi K_t)^2 \, \mathrm{median}_x \Delta S_d(x, f)}{(2\pi f)^2}

where h is the ISF in rad/C, S_d the noise of i(tp) - i(tn) with the tank held at point x of
the cycle, K_t the tail pushing in Hz/A, and Delta S_d the excess of S_d at low frequency over
its value at 100 MHz. The mean and the median run over the 16 held points. A differential
noise current shows twice in the difference of the two currents, which is why the white term
takes a quarter of it. The slow excess is the tail current's noise, mostly from ptat, and it
flows into whichever side of the pair conducts. At every held point but the two at the
crossings one side carries it whole, so the difference shows it once and the tail term takes
it undivided. At typical a point a quarter cycle on gives 7.65e-10 A/sqrt(Hz) at 1 MHz in the
difference and in the sum of the pair's currents alike. A slow tail current moves the
frequency through the amplitude and the bias of the pair, which the tail step measures
directly. We do not take it from the ISF's mean. A differential kick a half period later is the
mirror image of the same kick with its sign turned, so the ISF of the symmetric core has no
mean. The mean that the fit returns is 0.18 of the ISF's rms at typical with the cubic drift
and 0.07 of it with a linear one. The frequency settles for about 1 ns after a kick while the
fit takes a step after two periods, so the ISF's part in phase with the tank voltage is not
reliable either.

Leeson's check compares the whole oscillator term at 1 MHz with Leeson's estimate

.. math::

   L(f) = \frac{2 F k T}{P} \left(\frac{f_0}{2 Q f}\right)^2, \qquad P = \frac{A^2}{2R}, \qquad F = F_{core} + \frac{K_t^2 \, S_t(f) \, P \, Q^2}{k T f_0^2}

with the tank's resonance, differential parallel resistance R and Q from the admittance run
and the peak differential amplitude A from the transient. The core's noise factor F_core is
stated, not measured. It is 2.5, that is 1 for the tank, about 0.6 for the pair's shot noise
(the pair term of Rael and Abidi, "Physical processes of phase noise in differential LC
oscillators", with gamma = 1/2 for shot noise, at 4.5 mA and our swing) and 0.9 that we allow
for the base resistance of the pair and the buffer's input. That 0.9 is not derived. It was
set after the budget's run at typical (model bench run of 6a9750c), so at typical the check
holds that run's figure rather than a prediction. The second part of F is the tail's
slow noise S_t, read apart from the budget's points as the sum of the pair's currents at the
point a quarter cycle on, pushed by K_t. The budget stops with an error when the whole term lies
more than 1.5 dB from this estimate on either side. Two figures a factor of 2 apart lie 3 dB
apart, so a source counted twice, or lost, can't leave both the right and the wrong figure
inside the bound. Note that the check sees the white term only through its share of the whole,
which is about a sixth at typical, a half at slow and a twentieth at fast.

The pump's sources conduct for the reset pulse of every reference cycle, so their noise is
chopped by a duty d = treset fref (0.13 at typical). White noise keeps d of its power, while
flicker, being slow, passes the chopper as its mean, d^2 of its power. The vctrl noise in lock
is therefore

.. math::

   S_v = S_{off} + d \, (S_{on} - S_{off} - S_{fl}) + d^2 S_{fl}

where S_off and S_on are the noise across the varactor with both sources off and on, and S_fl
the flicker of the pump's own devices with both on less their flicker with both off, summed
from every device's sources in the raw file of the run. The varactor sees vctrl against its
gates, which sit on vvar through 40 kohm, so the deck reads vctrl less the mean of the two gate
nodes, and vvar's own noise enters. Part of vvar's noise follows vcm's, since ptat derives both
from one reference, and cancels across the varactor. With both sources off at typical this
reads 30.6 nV/sqrt(Hz) at 1 MHz and 43.4 at 5 MHz, where vctrl alone gave 53.9 and 54.9.

A CML stage's edge jitter is the time-weighted output noise over the output slope at its
crossing. The weights are the shares of the cycle that the input spends near each held level.
The noise below half the edge rate stays correlated from edge to edge, and the rest is spread
flat up to half the edge rate. The reference path, the divider chain and the clk_fb converter
are sampled at fref, and vco_buffer, D1 and the I buffer at 10 GHz.

The loop is linear in the phase domain. The proportional path is Ip Z(s) 2 pi Kvp / (2 pi N s)
with Z = R / (1 + s R Cr), and the bang-bang path is g Kbb / (N s^2) with g = 2^-12 of a fine step
a decision and Kbb = sqrt(2/pi) / sigma, where sigma is the sampler jitter from the same
budget. The PFD's delay plus half a reference period, and two clk_ctrl periods on the integral
path, are included as delays. The sources are shaped as follows.

==========================  ===========================================================  ===================
Source                      Spectrum before the loop                                     Loop transfer
==========================  ===========================================================  ===================
delta-sigma quantisation    the modulator's lines at its worst fraction and at the       high-pass 1/(1+G)
                            largest fine step in use, below
oscillator core and tank    S_phi above                                                  high-pass
pump, R and vctrl           Kvp^2 S_v / f^2, with S_v above                              high-pass
ref_rx, clk_ref converter   edge jitter of ref_rx and the converter, and of UP's and      low-pass G/(1+G)
and PFD                     DN's two edges
divider chain               edge jitter of D1 (to D2), D2 to D5 and the clk_fb           low-pass
                            converter
vco_buffer, D1, I buffer    edge jitter of vco_buffer and of D1 to I                     none
bang-bang dither            decision noise (1 - 2/pi) through the integral path          high-pass
==========================  ===========================================================  ===================

The integral path moves the accumulator by at most 2^-10 of a step a clk_ctrl cycle in
tracking, so the first-order modulator works on a nearly constant fraction a and its output is
periodic, not white. The phase it leaves is the step times the modulator's residue over the
update rate fs = 78.125 MHz, a sawtooth that moves by a each update, linearly interpolated
between updates. For a = p/q in lowest terms, harmonic m of the residue (m = 1 to q - 1) lies
at frac(m p/q) fs with a magnitude of 1 / (2 q sin(pi m/q)) of step / fs cycles, and the
interpolation repeats it at every multiple of fs under sinc^2(f/fs). For a = 1/2, for example,
the phase is a triangle at 39 MHz, and at a 1.25 MHz step its fundamental alone is 0.229 ps
at 10 GHz with no loop. Each line is weighted by the loop's high-pass at its own frequency and
summed from 10 kHz to 100 MHz.

The fraction is whatever the loop settles to, so the budget takes the worst. A fraction and one
less it give the same lines, so the sweep runs over every multiple of 1/1024 up to 1/2, and
then over the accumulator's 14-bit fractions within 16 LSBs of the worst. Between two multiples
of 1/1024 the fundamental moves by 76 kHz, a small part of the loop's bandwidth. The worst
fractions lie near 0.1, whose lines fall just above the bandwidth where the loop peaks. The
step is the largest in use at the corner. A fine cell is a fixed capacitance on the tank, so
the step grows as f^3, and at the top of the specification's range (10.25 GHz) it is the
fitted step times (10.25 GHz / fpre)^3. The budget prints the worst fraction, the step and, for
comparison, the white estimate 2 (step^2 / 12) T^3 sinc^4(f T) at the same step. The loop
itself keeps the preset's step and Kvp, so its bandwidth and peaking are those at 10 GHz.

The PFD's stages are CMOS, and a CMOS stage at its trip point has a high gain and a node time
constant several times its edge, so the output voltage noise at held levels, which serves the
CML stages, overstates them. UP rises through the flip-flop's clock inverters, the slave's
transmission gate and two inverters to Q, and falls from rstb through the master's reset node,
the transmission gate and the same inverters. For each stage the input is held at five levels
across its edge, every other PFD node is pinned to its voltage at that instant, and the output
is held too. The noise current into the held output, over the time the input spends near each
level, is counted only from where the output leaves its rail to its crossing, because charge
before that is restored and charge after it comes too late. The crossing moves by the charge
over C times the output slope, where C is the pin current at the instant the output moves
fastest over its slope there. The white part (the current at 1 GHz) is sampled once an edge,
and the slow excess adds coherently over the levels. The reset logic before rstb moves UP and
DN together and adds no net charge, so it is left out. DN's flip-flop is taken to add as much
as UP's, and the PFD's timing noise joins the reference row.

The integrated jitter of I is taken from 10 kHz to 100 MHz. I runs at 5 GHz, so its phase
noise is the 10 GHz phase noise less 6 dB, and its jitter in seconds is the same. The sampler
jitter (the reference path, the sampler and the divider chain, per edge) is what the model
bench injects as reference timing noise.

The fine bank's Q comes from one cell's C and Q on and off,
QCB = Qoff (N + Non (beta - 1)) / (N + Non (beta gamma - 1)) with beta = Con/Coff and
gamma = Qoff/Qon, at the two codes that the modulator dithers between.

Results
-------

Every column comes from the model bench of commit 6a9750c, run once at each corner with
``signoff sim signoff/truquad.toml model --corner C`` (one ngspice at a time), which ran every
deck. Every figure is a model estimate from schematic device noise and sensitivities.

==========================================  ==========================  ==========  ==========  ==========
Figure                                      Plan's budget               typ         slow        fast
==========================================  ==========================  ==========  ==========  ==========
integrated jitter of I, 10 kHz to 100 MHz   0.52 (at most 0.7)          0.555 ps    0.647 ps    0.481 ps
delta-sigma quantisation                    0.46                        0.458 ps    0.479 ps    0.409 ps
oscillator core and tank                    0.06                        0.043 ps    0.043 ps    0.057 ps
pump, R and vctrl                           0.08                        0.265 ps    0.351 ps    0.209 ps
ref_rx, clk_ref converter and PFD           0.10                        0.159 ps    0.252 ps    0.124 ps
divider chain and clk_fb converter          0.10                        0.028 ps    0.031 ps    0.027 ps
vco_buffer, D1 and the I buffer             0.05                        0.006 ps    0.008 ps    0.006 ps
bang-bang dither (no limit cycles)          0.10                        0.007 ps    0.007 ps    0.006 ps
quantisation by the plan's formula, at                                  0.459 ps    0.476 ps    0.415 ps
the fitted step
quantisation taken as white, at the                                     0.399 ps    0.417 ps    0.358 ps
largest step
modulator's worst fraction                                              0.1062      0.1160      0.1184
fine step from the fit                      1.25 MHz                    1.243 MHz   1.288 MHz   1.123 MHz
largest fine step in use (at 10.25 GHz)                                 1.338 MHz   1.387 MHz   1.209 MHz
sampler jitter, per edge                    0.25 to 0.6                 0.155 ps    0.168 ps    0.147 ps
UP's timing noise, rising and falling (fs)                              253, 329    406, 545    156, 241
pump duty (reset pulse times fref)          at most 0.2                 0.131       0.185       0.094
L(1 MHz) at 10 GHz, ISF and pushing         at most -105 dBc/Hz         -107.6      -109.5      -103.5
L(1 MHz) at 10 GHz, thermal part                                        -115.2      -112.4      -116.2
L(1 MHz) at 10 GHz, Leeson                                              -107.8      -110.1      -103.6
tail's share of Leeson's F (core 2.5)                                   14.9        3.2         52.5
whole term less Leeson's estimate           within 1.5 dB               +0.17 dB    +0.64 dB    +0.06 dB
tail pushing                                                            7.2 MHz/mA  4.9 MHz/mA  11.9 MHz/mA
tank Q and parallel resistance, core off                                8.94, 254   8.67, 249   8.92, 251
tank amplitude, peak differential                                       1.17 V      1.03 V      1.13 V
fine cell Q on and off                                                  15.0, 25.4  10.0, 26.7  22.5, 24.5
bank Q at the two codes in use                                          19.0, 18.9  13.0, 12.9  23.3, 23.3
                                                                        (34, 35)    (45, 46)    (42, 43)
linear loop -3 dB bandwidth and peaking                                 4.60 MHz,   4.67 MHz,   5.11 MHz,
                                                                        0.55 dB     0.53 dB     0.43 dB
==========================================  ==========================  ==========  ==========  ==========

The oscillator's tail has since been made flat over temperature and supply, with an amplitude
clamp, and bbpd's slave feedback neutralised. The CI sign-off run of cb54d96 (model bench at each
corner, model estimates) gives the figures below on that version. The oscillator's term fell
by 3 to 7 dB with the lower tail pushing, and Leeson's check still holds.

==========================================  ==========================  ==========  ==========  ==========
Figure                                      Plan's budget               typ         slow        fast
==========================================  ==========================  ==========  ==========  ==========
integrated jitter of I, 10 kHz to 100 MHz   0.52 (at most 0.7)          0.565 ps    0.660 ps    0.483 ps
delta-sigma quantisation                    0.46                        0.456 ps    0.481 ps    0.405 ps
oscillator core and tank                    0.06                        0.034 ps    0.040 ps    0.031 ps
pump, R and vctrl                           0.08                        0.285 ps    0.366 ps    0.225 ps
ref_rx, clk_ref converter and PFD           0.10                        0.167 ps    0.260 ps    0.129 ps
divider chain and clk_fb converter          0.10                        0.030 ps    0.032 ps    0.029 ps
vco_buffer, D1 and the I buffer             0.05                        0.012 ps    0.017 ps    0.011 ps
bang-bang dither (no limit cycles)          0.10                        0.006 ps    0.007 ps    0.005 ps
modulator's worst fraction                                              0.1312      0.1183      0.1327
largest fine step in use (at 10.25 GHz)                                 1.342 MHz   1.399 MHz   1.203 MHz
L(1 MHz) at 10 GHz, ISF and pushing         at most -105 dBc/Hz         -111.1      -110.4      -110.8
L(1 MHz) at 10 GHz, Leeson                                              -111.8      -111.2      -111.6
whole term less Leeson's estimate           within 1.5 dB               +0.69 dB    +0.80 dB    +0.76 dB
tail pushing                                                            4.1 MHz/mA  3.7 MHz/mA  4.8 MHz/mA
==========================================  ==========================  ==========  ==========  ==========

The row is met at every corner, and so is the stretch figure of 1.0 ps. The plan's budget table
does not hold row by row. Four rows are over: the pump, the reference, the quantisation at slow
and the oscillator's L(1 MHz) at fast.

The pump, R and vctrl row is 2.6 to 4.4 times its budget. Only part of it is the pump. At
typical it splits into 0.188 ps of noise that is there with both sources off, 0.181 ps of the
pump's white noise chopped by the reset pulse and 0.048 ps of its chopped flicker. The first
part is mostly ptat's vcm, which reaches the varactor through vctrl, less the share of it that
vvar carries to the gates as well. In an earlier run that read vctrl alone, at 3 MHz ptat's vcm
reference gave 85 % of vctrl's noise (reference_ctat 38 %, reference_resistor 18 %,
reference_ptat 16 %, ctat_mirror 13 %), and R itself under 2 %. Filtering the reference ahead
of vcm's follower would remove most of this part. With both sources on, the replica devices of
cp (uprep 48 %, dnrep 33 % at 3 MHz in that run) carry most of the pump's own noise.

The reference row is 1.2 to 2.5 times its budget, and the PFD's flip-flops make most of it. UP
rises through five stages of sg13g2_dfrbp_1 and falls through five more. The slave's
transmission gate (net5) and the master's reset node (net6) switch at only 8 to 12 mV/ps and
carry about 190 to 210 fs each at typical, against 30 to 120 fs for each inverter. ref_rx and
the converter alone gave 0.010 ps. A flip-flop with more drive on these nodes, or a PFD of
larger gates, would be needed to bring the row to 0.10 ps.

The quantisation row is 0.41 to 0.48 ps against its 0.46 ps, over it by 0.02 ps at slow. The
tones at the worst fraction (0.106 to 0.118) fall just above the loop's bandwidth and come to
1.14 to 1.15 times the white estimate at the same step, and the largest step in use is 7.7 %
above the fitted one. The row scales with the step, so a smaller fine cell would cut it in
proportion.

The oscillator misses the plan's L(1 MHz) of -105 dBc/Hz at fast by 1.5 dB, and meets it with
2.6 and 4.5 dB to spare at typical and slow. Its share of the jitter stays within its 0.06 ps,
because the loop removes it below the bandwidth. The tail current's slow noise makes most of
it (7.65e-10 A/sqrt(Hz) at 1 MHz at typical, and 52 of the 55 in Leeson's F at fast, where the
tail pushing is 11.9 MHz/mA). In an earlier run at a held point at 90 degrees, ptat's core made
85 % of it (core_resistor 36 %, core_mirror_b 21 %, the core npn pair 21 %), the tail npn 9 %
and the mirror's reference resistor 2 %. A lower pole than the 32 MHz of the tail mirror's
filter would cut it. The thermal part lies at -112.4 to -116.2 dBc/Hz, which is F = 3.0 to 3.4
by Leeson's formula, against the 2.5 that the check states for the core. The sampler jitter (0.15 to 0.17 ps) is below the 0.25 ps at which the
plan sized the tracking gain, and the model bench measures peaking with it injected.

Every operating point of the held decks, and the chain deck's from its nodesets, fails direct
Newton and is found by gmin stepping. The project's header raises Newton's limit to 1000 for
the pump fit, so these decks set it back to ngspice's 100, which skips 900 iterations of each
failing attempt. In reruns of the same run folders at typical this took the chain deck from
281 s to 70 s, the D2 to D5 deck from 97 s to 42 s, the held oscillator deck from 36 s to 10 s
and the PFD noise deck from 36 s to 8 s, with identical output files. The held oscillator and
PFD decks gave identical files at slow and fast too. An iteration of the chain deck with its
1500 nodesets costs about 25 to 50 ms, against 4 ms without them, so it skips direct Newton
(``noopiter``), and the held oscillator and PFD decks do the same. The transients of the ISF,
settling, chain and PFD decks solve with KLU, which takes 15 to 35 % off each. On copies of the
run folders of the CI sign-off run of cb54d96 at all three corners, every output file of these
changes stayed within 2e-7 of the old one, the chain's waves within 0.5 mV, and the ISF,
amplitude and tail pushing within 1e-6.

In the model bench runs of b692fa7 at typical, 2366a78 at slow and 2128f7c at fast (``signoff
sim``, one ngspice at a time, on a machine shared with other runs), ngspice's analysis times at
typical were 37 s for the ISF transient, 9 s for the settling run, 63 s for the two chain runs,
9 s for the held oscillator points, 4 s for each PFD deck, 4.2 s for the ten CML decks and 2 s
for the pump and bank, 131 s in all. Slow took 142 s with one chain run and 15 s for the CML
decks, and fast 121 s with 47 s for its chain run on the default solver after 11 s of the
failed first set. Before, the same decks took about 270 s at typical (model bench run of
ae1a9ab), 40 s of it for D2 to D5 in one deck and 68 s for each chain run.
The budget itself, with the modulator's sweep, takes about 1.4 s of Python.

.. figure:: noise_budget_typ.png

   Phase noise of I by source at typical, from the budget table of the model bench run that
   gave the typical column above (``noise_budget.py plot``, model estimate). The modulator's
   lines are drawn as their power over the width of the grid's bin.

What the budget leaves out
--------------------------

Limit cycles of the bang-bang path are not linear and only the model's transient shows them.
The reference source is noiseless, as the row requires. The PFD deck drives its clocks from
sg13g2 inverters rather than from the converters, whose edges it does not copy. The oscillator's
slow noise is taken as tail current at every held point, and noise that enters the pair's bases
near the crossings is left to the white term.
The modulator's lines are taken at a constant fraction. The bang-bang path's own dither moves
the fraction by up to 2^-10 a cycle and spreads the lines, which the budget does not credit.
