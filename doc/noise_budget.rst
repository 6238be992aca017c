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
                      bases and the tail held at DC only (10 H), and the tank alone with    into the tank,
                      the core off                                                          tank admittance
``cml_*.sp``          ref_rx, clk_ref converter, bbpd, vco_buffer, D1, D2 to D5 and the     output noise at
                      clk_fb converter, each loaded by its next stage, inputs held at       five levels
                      five levels across a transition, biased from a noiseless PTAT
                      current
``pump_noise.sp``     cp with ptat and the varactor's load, up and down both low, then      vctrl noise,
                      both high, with every device's sources kept                           pump flicker
``bank_q.sp``         one fine cell at the oscillator frequency, switch off and on          cell C and Q
``pfd_tran.sp``       pfd driven through sg13g2 inverters from 30 ps edges, fb 20 ps after  PFD node voltages
                      ref, the pump as load, 2 ps maximum step
``pfd_noise.sp``      the same pfd with every node pinned to its transient voltage at five  output noise of
                      instants of each stage that times UP, the stage's input held          each stage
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
runs the chain deck this way, and the transient itself is unchanged.

A latch with its clock held part-way has no operating point that Newton finds from zero, so
the latch nodes of every divider and of the sampler are pinned to their state in
``chain_tran.sp`` through 10 H inductors. The inductors hold the DC point and leave the nodes
free at the noise frequencies. The converters are loaded by an inverter in place of the
flip-flop's clock pin for the same reason, and the CML decks run as four separate ngspice
runs because the operating point of all the stages together did not converge. With ptat in
the CML decks the sampler's operating point failed at slow, so they bias every stage from a
noiseless 100 uA PTAT current. ptat's noise on ib moves a stage's tail in common mode, which
the stage rejects at its crossing. The pump and oscillator decks keep ptat, whose vcm and icp
noise reach vctrl directly.

From noise to jitter
--------------------

The oscillator's open-loop phase noise is

.. math::

   S_\phi(f) = \frac{\overline{h(x)^2 S_i(x, f_0)} + (2\pi K_t)^2 \, \mathrm{median}_x S_{1/f}(x, f)}{(2\pi f)^2}

where h is the ISF in rad/C, S_i the differential noise current into the held tank at point x
of the cycle, K_t the tail pushing in Hz/A, and S_1/f the excess of S_i at low frequency over
its value at 100 MHz. The mean and the median run over the 16 held points. The slow excess is
the tail current's noise, mostly from ptat, and the conducting side of the pair carries all of
it at every held point but the two nearest the crossings. A slow tail current moves the
frequency through the amplitude and the bias of the pair, which the tail step measures
directly. We do not take it from the ISF's mean. A differential kick a half period later is the
mirror image of the same kick with its sign turned, so the ISF of the symmetric core has no
mean. The mean that the fit returns is 0.18 of the ISF's rms at typical with the cubic drift
and 0.07 of it with a linear one. The frequency settles for about 1 ns
after a kick while the fit takes a step after two periods, so the ISF's part in phase with the
tank voltage is not reliable either.

Leeson's formula gives the thermal noise of the tank in the 1/f^2 region, so the Leeson check
compares it with the white part alone. It uses the tank's resonance, differential parallel
resistance and Q from the admittance run, the amplitude from the transient, and a noise factor
equal to the mean held noise current over 4kT/R. For a sinusoidal ISF, h = cos(x) / (Cd A)
with Cd = Q / (2 pi f0 R), and noise 4kT/R at every point, the two agree exactly. With the
typical tank (R = 254 ohm, Q = 8.94, A = 1.17 V, so Cd = 0.57 pF) both give -120.2 dBc/Hz at
1 MHz for F = 1. The measured ISF's rms is 0.5 dB above the sinusoid's, and the held noise
peaks where the ISF is small, which takes 2.4 dB off, so the ISF estimate lies about 2 dB
below Leeson's with the same F.

The pump's sources conduct for the reset pulse of every reference cycle, so their noise is
chopped by a duty d = treset fref (0.13 at typical). White noise keeps d of its power, while
flicker, being slow, passes the chopper as its mean, d^2 of its power. The vctrl noise in lock
is therefore

.. math::

   S_v = S_{off} + d \, (S_{on} - S_{off} - S_{fl}) + d^2 S_{fl}

where S_off and S_on are the vctrl noise with both sources off and on, and S_fl the flicker of
the pump's own devices with both on less their flicker with both off, summed from every
device's sources in the raw file of the run.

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
delta-sigma quantisation    2 (step^2 / 12) T^3 sinc^4(f T) in cycles^2, T = 1 / 78.125  high-pass 1/(1+G)
                            MHz (the budget figure is step / (fs f0 sqrt(12)))
oscillator core and tank    S_phi above                                                  high-pass
pump, R and vctrl           Kvp^2 S_v / f^2, with S_v above                              high-pass
ref_rx, clk_ref converter   edge jitter of ref_rx and the converter, and of UP's and      low-pass G/(1+G)
and PFD                     DN's two edges
divider chain               edge jitter of D1 (to D2), D2 to D5 and the clk_fb           low-pass
                            converter
vco_buffer, D1, I buffer    edge jitter of vco_buffer and of D1 to I                     none
bang-bang dither            decision noise (1 - 2/pi) through the integral path          high-pass
==========================  ===========================================================  ===================

The PFD's stages are treated as the CML stages are, one at a time. UP rises through the
flip-flop's clock inverters, the slave's transmission gate and two inverters to Q, and falls
from rstb through the master's reset node, the transmission gate and the same inverters. Each
stage's input is held at five levels across its own edge, with every other PFD node pinned to
its voltage at that instant, and the levels are weighted by the time the input spends near
each. The reset logic before rstb moves UP and DN together and adds no net charge, so it is
left out. DN's flip-flop is taken to add as much as UP's, and the PFD's timing noise joins the
reference row.

The integrated jitter of I is taken from 10 kHz to 100 MHz. I runs at 5 GHz, so its phase
noise is the 10 GHz phase noise less 6 dB, and its jitter in seconds is the same. The sampler
jitter (the reference path, the sampler and the divider chain, per edge) is what the model
bench injects as reference timing noise.

The fine bank's Q comes from one cell's C and Q on and off,
QCB = Qoff (N + Non (beta - 1)) / (N + Non (beta gamma - 1)) with beta = Con/Coff and
gamma = Qoff/Qon, at the two codes that the modulator dithers between.

Results
-------

The figures below come from the trying bench (``tclsh bench/noise_try.tcl``, signoff bench
``noise``), which runs the loop bench's fits and then ``noise::budget`` one ngspice at a time.
Every figure is a model estimate from schematic device noise and sensitivities. The typical and
fast columns are from runs with the settling run in place, on the circuits with the resized fine
bank and core. The typical run gave the same figures as the run before the settling run was
added. The slow column is from the circuits before the resize (fine step 0.82 MHz). A slow
run on the resized circuits stopped in the loop bench's oscillator fit (a frequency measure
out of its interval at one coarse end) before the budget started.

==========================================  ==========================  ==========  ==========  ==========
Figure                                      Plan's budget               typ         slow        fast
==========================================  ==========================  ==========  ==========  ==========
integrated jitter of I, 10 kHz to 100 MHz   0.52 (at most 0.7)          0.536 ps    0.533 ps    0.478 ps
delta-sigma quantisation                    0.46                        0.370 ps    0.245 ps    0.330 ps
oscillator core and tank                    0.06                        0.072 ps    0.052 ps    0.041 ps
pump, R and vctrl                           0.08                        0.380 ps    0.469 ps    0.341 ps
ref_rx and clk_ref converter (no PFD)       0.10                        0.010 ps    0.014 ps    0.010 ps
divider chain and clk_fb converter          0.10                        0.028 ps    0.033 ps    0.027 ps
vco_buffer, D1 and the I buffer             0.05                        0.006 ps    0.009 ps    0.006 ps
bang-bang dither (no limit cycles)          0.10                        0.007 ps    0.005 ps    0.006 ps
quantisation by the plan's formula                                      0.458 ps    0.302 ps    0.412 ps
sampler jitter, per edge                    0.25 to 0.6                 0.158 ps    0.168 ps    0.150 ps
fine step from the fit                      1.25 MHz                    1.239 MHz   0.818 MHz   1.115 MHz
L(1 MHz) at 10 GHz, ISF                     at most -105 dBc/Hz         -102.8      -107.4      -106.1
L(1 MHz) at 10 GHz, Leeson                                              -113.1      -108.1      -114.6
tank Q and parallel resistance, core off                                8.94, 254   8.92, 255   8.93, 252
tank amplitude, peak differential                                       1.17 V      0.82 V      1.13 V
fine cell Q on and off                                                  15.0, 25.4  10.0, 26.7  22.5, 24.5
bank Q at the two codes in use                                          18.5, 18.4  14.2, 14.0  23.3, 23.3
                                                                        (38, 39)    (37, 38)    (40, 41)
linear loop -3 dB bandwidth and peaking                                 4.54 MHz,   5.82 MHz,   4.94 MHz,
                                                                        0.55 dB     0.24 dB     0.44 dB
ngspice CPU of the budget's decks                                       206 s       375 s       300 s
==========================================  ==========================  ==========  ==========  ==========

The row is met at every corner with margin, and so is the stretch figure of 1.0 ps. The plan's
budget table does not hold row by row. The pump, R and vctrl row is four to six times its
budget and is as large as the quantisation. In a copy of ``pump_noise.sp`` with cp's vcm taken
from an ideal 0.6 V source (typical, circuits before the resize) the pump's share fell only
from 0.399 to 0.306 ps, so most of it is the pump's own noise while both sources are on and
the low-frequency noise of its mirrors, which the loop suppresses only above a few hundred
kHz. The quantisation row holds at 0.33 to 0.37 ps against its 0.46 ps, because the loop
removes its share below a few MHz. The sampler jitter (0.15 to 0.17 ps) is below the 0.25 ps at
which the plan sized the tracking gain, so the integral zero will sit higher than the plan
assumed, and the model bench should measure peaking with this figure injected.

The oscillator misses its own budget at typical. The ISF estimate of L(1 MHz) is -102.8 dBc/Hz
against the core's -105 dBc/Hz, and it lies 10.3 dB above Leeson's figure with the same tank
and noise factor, so the budget's Leeson check fails there. At fast the estimate meets the
core's figure (-106.1 dBc/Hz) but still lies 8.5 dB above Leeson's, so the check fails there
too. Before the core was resized the two agreed within 0.6 dB (slow) and 4.9 dB (typical,
-106.1 against -111.0 dBc/Hz). The class-B core's noise peaks where the ISF peaks, which
Leeson's formula ignores. Why the resized core moves the estimate this far from Leeson's is not
known yet.

The typical and fast runs shared the machine with other benches on every core, and their CPU
figures are higher than those of earlier runs of the same decks (the typical chain transient
took 53.9 s against 47.6 s, the ISF transient 78.6 s against 70.4 s). The settling run itself
costs 25 to 26 s a corner. At fast the ISF transient (104 s), the chain transient (81 s) and the
divider noise deck (46 s) take most of the 300 s, which is over the 3 minutes planned for the
budget's decks.

.. figure:: noise_budget_typ.png

   Phase noise of I by source at typical, from the budget table of the typical run above
   (``noise_budget.py plot``, model estimate).

What the budget leaves out
--------------------------

Limit cycles of the bang-bang path are not linear and only the model's transient shows them.
The reference source is noiseless, as the row requires. The PFD deck drives its clocks from
sg13g2 inverters rather than from the converters, whose edges it does not copy. Slow noise of
ptat's vvar output, which biases the varactor's gate, is not in the pump row. The oscillator's
slow noise is taken as tail current at every held point, and noise that enters the pair's bases
near the crossings is left to the white term.
