Design failures
===============

Each entry is a failure met while designing truquad-clock, with its cause and the fix
that went in. The newest entries are at the end.

Oscillator
----------

Varactor Q.
  A single multi-finger sg13_hv_nmos varactor had a Q of only 4 to 7 at 10 GHz, because the
  kit model adds a fixed gate and body resistance per instance. Each side is now 27 separate
  one-finger devices, which gives a Q of 40 to 58.

Fine cell cost.
  The first fine cell drove its switch bias with a PMOS/NMOS pair, and the 192 extra MOS models
  made the oscillator deck cost 6.6 s of CPU per simulated ns. Both switch terminals now rest at
  a shared 0.4 V in either state, which removed two devices per cell.

Fine step too small.
  The 20 kOhm bias resistors and the wire loads of a smallest-cap_cmim cell put about 4 fF on
  the switch node, so the step came out at 0.3 fF instead of 0.11 fF differential before the
  divider was resized. The series divider ratio was raised (230 fF series capacitors and no
  shunt capacitor) instead of enlarging the cell.

Tank short of capacitance.
  The estimated parasitics left the tank about 195 fF below the planned 563 fF, so code 64 ran
  at 12.26 GHz. A fixed 177 fF differential cap_cmim in bank_coarse now sets 11.3 GHz at code 0.

Tail current low.
  The tail was first sized from Vbe arithmetic and gave 3.0 mA instead of 4.5 mA. The mirror's
  reference and tail resistors were set by simulation (3.5 kOhm and 37 Ohm).

Fine step short in the transient.
  The fine divider was first sized for 80 cells from a small-signal AC analysis of the bank, and
  the osc bench then measured 1.06 MHz at 10 GHz instead of the expected 1.25 MHz at the tank's
  own swing. The series capacitors were sized again from the transient (1.11 pF with a 218 fF
  shunt at each divider node).

Pair current over the limit at fast.
  The four-emitter pair peaked at 14.6 mA (3.66 mA an emitter) at coarse 0 at fast, because the
  tail capacitor delivers the tail charge in short class-B pulses. The pair has six emitters and
  peaks at 3.45 mA an emitter at most (osc bench at fast).

Tail current following beta.
  The tail's base current dropped 113 mV across the 5 kOhm mirror filter at slow and 13 mV at
  fast, so the tail ran 3.7 mA at slow and 4.7 mA at fast, and the swing at slow fell to 0.76 V
  at codes in use. The filter is 1 kOhm with 5 pF, which keeps its pole, and the tail holds 4.6
  to 4.9 mA over the corners.

Drift from the swing.
  The drift at fixed codes was 16 to 27 MHz from -40 to 125 C, and the reach margin 10.0 % at
  slow and -2.0 % at fast against 20 % (osc bench, schematic). A smaller tail at fast and 125 C
  put the swing slope near -27 MHz/V, and a raised vvar gave about -260 MHz/V, so vvar's replica
  was already cancelling about 23 MHz of drift (short deck at fixed codes, schematic). The tail
  can't be flattened, because slow at 125 C needs its current for a loop gain of 3.1 and fast at
  -40 C has 0.15 V left below the sg13_lv limit at coarse 0. The replica now runs on a CTAT
  current, is 100 um wide and sits on a 6 kOhm rppd resistor, so vvar falls about 150 mV relative
  to vcm from -40 to 125 C. A feed from the CTAT current alone gave 23.8 % at fast (osc bench).
  With the wide replica and its resistor the drift fell to 6.3, 4.9 and 8.2 MHz and the margin
  rose to 55.5, 48.8 and 46.6 % at typical, slow and fast (osc bench, schematic).

Drift taken at the ends only.
  The osc bench takes the drift between -40 and 125 C. At fast the frequency peaks near 27 C, so
  the span over the range is 15.8 MHz rather than 7.5 MHz (short deck, schematic), which leaves a
  margin of about 27 %. The bench now takes the span over -40, 27 and 125 C at the corner's
  supplies, and over both supply ends and the corner's own supply at its temperature. At fast
  the temperature span is 16.9 MHz and the margin 26.3 % (osc bench, signoff sim, schematic).

osc bench cost.
  The oscillator with its 80 fine cells and 54 varactor devices costs about 11 ms of CPU a
  0.5 ps step, half of it in the fine cells and a fifth in the varactor, so a corner's 28 or 29
  runs take about 31 CPU minutes. The runs now share seven ngspice sessions, start from the
  probe's kick and measure three cycles from 0.35 ns (1 ns for the drift runs). A corner has
  52,000 to 57,000 time points instead of 118,000 to 122,000, and took about 15 CPU minutes in
  signoff sim at a machine load of 5 to 8.

osc bench start-up.
  The osc bench started every run from the same 45 mV .ic offset on the tank and measured
  from 1 ns. The offset also charged the base coupling capacitors, so the pair's bases
  started about 90 mV apart, and that offset leaks away through the 4 kOhm base resistors
  over about 2 ns. A kick that missed the settled swing (by a third at -40 C) added its own
  slow approach. Against runs of 3 to 6 ns the frequency read low by 1.0 to 1.1 MHz at
  coarse 64 and 127 and by 2.1 MHz at the drift code at -40 C (typical corner, schematic),
  and one side of the pair peaked at 16.3 mA against 14.65 mA on the other. A probe run at
  each condition now sets the kick from the swing it settles to, and the bases start 0.7 of
  the kick the other way. From 0.35 ns the runs then agree with the long runs within
  0.2 MHz at those codes.

Kick at fast and 125 C.
  At fast and 125 C the swing grows from 1.45 V in the first cycle to 1.59 V, and a larger
  kick barely raises the first cycle. Measured from 0.35 ns the drift code read 3.3 MHz
  above a 3 ns run, and the temperature span came out 13.9 MHz instead of 16.9 MHz
  (schematic). The drift runs now settle for 1 ns.

Device current read after a reset.
  The osc bench saved the pair's collector current once, before the runs' resets. After a reset
  ngspice keeps such a device vector at its operating-point value, so the bench printed the
  current of the kicked operating point (2.40 mA an emitter at typical) instead of the class-B
  peaks. The save list now follows every reset. The pair peaks at 2.56, 2.10 and 3.35 mA an
  emitter at typical, slow and fast (osc bench, signoff sim of 75711e2, schematic).

Carries off the additive fit.
  At slow the carries into bits 5 and 6 ran 0.14 to 0.15 % above the sum of their bits' runs
  (code 31 at fine 0 by 0.149 %), and the fine range grew 21.5 % in 1/f^2 from code 0 to 127,
  because the switches' capacitance follows the tank swing, which falls as the code rises. The
  fit now has a coarse-by-fine term and a term in the square of the coarse code, and every run
  at the corner lies within 0.02 % of it. Without them the one mid-scale run took the misfit
  into the n^2 term, which spread the fine step over the codes in use to 1.07 to 1.52 MHz at
  slow instead of 1.21 to 1.36 MHz (osc bench, signoff sim of 75711e2, schematic).

osc bench at 1 ps.
  At 0.5 ps a corner took 515 s of CPU with one session at a time (typical). Most of it was
  time points at about 6 ms each, and every run's operating point spent the project's 1000
  Newton iterations failing before gmin stepping found it. The runs now take 1 ps steps and go
  straight to gmin stepping, and a corner takes 236 to 240 s (signoff sim of 75711e2). At 1 ps
  the runs read 1.9 to 4.0 MHz below 0.5 ps at typical, a lag under 0.05 % that the fit's
  constant term absorbs. The lag also grows with the swing: at fast it added 1.6 MHz to the
  temperature span of 16.9 MHz, so the drift runs keep 0.5 ps.

Tail following ptat at the crossings.
  The tail mirror carried ptat's PTAT current into a one-emitter reference over 0.35 V against
  0.18 V on the three-emitter tail, so it ran 3.42 mA at ss and -40 C and 7.35 mA at ff and
  125 C. The osc bench at the crossings (signoff sim of 9611478, schematic) gave 0.721 V of
  least swing in use at ss and -40 C, and 1.337 and 1.368 V between drain and source of coarse
  bit 6's switch at ff and 125 C at 2.375 and 2.625 V. The reference is now ptat's flat current
  tilted a little toward PTAT, over 2.07 kohm and 45 ohm, and an amplitude clamp takes the rest.

Followers forward biased.
  vco_buffer's followers had their bases on the tank and their collectors at vcc, so their
  base-collector junctions went 0.63 to 0.91 V forward on every peak (osc bench, 9611478). The
  bases now take about half the swing from a 20 fF and 10 fF tap and sit at 0.94 vcc, and reach
  0.18 V at most (osc bench, 0ce8019).

Pair forward biased at large swings.
  With any fixed tail, coarse 0 swings 1.5 to 1.6 times the codes in use, and ff runs 1.3 to 1.5
  times the tail of ss, so 0.8 V in use at ss and -40 C meant about 1.9 V at ff, 125 C and
  coarse 0, where the pair's junction allows about 1.2 V. A clamp sensing the common emitter had
  a second state carrying the whole tail, and with a collector resistor to bound it, it
  saturated at ff and 2.625 V. At typical its threshold followed vbias, the fit missed by
  0.115 % and the supply drift reached 15.2 MHz. Detectors on the pair's bases followed vbias
  too (0.74 V in use at ff, 125 C and 2.625 V, short deck). The detectors now sit on a tank tap
  biased two Vbe over the tail's emitter, the clamp's collector sits a Vbe below vcc (its Vce
  had reached 2.406 V at ss, -40 C and 2.625 V), and vbias is 0.6 vcc (the pair reached 0.306 V
  at 0.65 vcc). Every limit holds at the corners and crossings (osc bench, 0ce8019).

The osc bench's short runs are not settled at the top of the range.
  The kick's scaling with frequency and code was set before the amplitude clamp was added. At
  typical the matched kick now falls from about 34 mV at 8.85 GHz to 27.5 mV at 11.1 GHz,
  while the bench raises it with frequency. At coarse 0 the first cycle swings 1.24 V against
  a settled 1.06 V, and the swing and frequency ring well past the 0.35 ns settle (replay of
  the waves of the CI sign-off run of cb54d96, schematic). Not mended yet: the scaling is to
  be set again against the clamped core, or the detector and clamp nodes held at their
  settled levels through the operating point, before the runs are shortened.

Nodesets do not speed up the osc bench's operating points.
  740 ``.nodeset`` lines from the probe's operating point made an operating point at slow take
  1531 iterations and 24 s, against about 650 iterations and 1 s by gmin stepping (hand runs
  of the bench's decks). Each run's operating point stays on gmin stepping.


Divider chain
-------------

Latches balanced at the operating point.
  Every latch settled exactly balanced at the DC operating point, so division began only on
  numerical noise. The p-side load resistors of both latches are 1 % long, which costs under
  0.03 ps of timing and makes every divider start from the operating point.

Mirrors low.
  The tail mirrors came out 15 to 20 % low, because the estimated delta-Vbe and the tails' base
  currents were optimistic. The emitter resistors were set by simulation and each mirror was
  checked against its target with an operating point.

D1 bias off D2's.
  The tails' base currents pulled D1's bias node 14 mV below D2's, so the dummy of D2 on Q ran
  at another current than D2 itself. D1's reference resistor is longer (6.43 um) so that the two
  levels match within 0.7 mV.

Quadrature error from bias ripple.
  Q lagged I by 0.4 to 0.5 ps, because the switching tails put 31 to 60 mV of ripple on the bias
  nodes and modulated the tail currents. A 1 pF cap_cmim on ib in every block brought the error
  to 0.11 degrees.

Reference path and sampler
--------------------------

Converter gates over the limit.
  The first level shift of cml2cmos let the sg13_lv gates reach 1.365 V at fast, because the
  cold drop shrinks while vcc is high. A 6 k/11 k divider with ratio-matched cap_cmim now holds
  the gates at 1.06 to 1.19 V.

Converter delay following amplitude.
  The converter's delay moved about 25 ps between 0.31 V and 0.4 V of input swing, which gave
  -25 ps of clk_ref/clk_fb mismatch at fast. An npn limiter ahead of the level shift holds the
  CMOS side at 0.6 V, and the mismatch is now -0.2 ps at fast.

Sampler early.
  The bbpd sampled 8.6 ps early, because its master data pair lags the follower-driven clock
  pair. 1 kOhm of rppd in series with each master clock-pair base adds about 10 ps per kOhm.

Converter without output at slow.
  2 um PMOS mirror loads at 100 uA a side dropped the diode node to about 0.3 V. The loads run
  at 50 uA a side.

Reference edge slowed by the window's clock replica.
  The phase window's flip-flop is a second bbpd on rp and rn, and its clock replica slowed the
  reference edge there from 8.44 to 12.68 ps (sampler deck at typical, schematic). ref_rx's tail
  went from 400 to 600 uA with 667 ohm loads, which keeps the 0.4 V swing and brings the edge
  to 8.07 ps for about 0.5 mW.

bbpd remembers its last decision.
  bbpd's decision point after a 0 lies 2 to 3 ps below its decision point after a 1 at typical
  (hand runs of the sampler deck probing each edge after a far-early or far-late edge, before and
  after the window flip-flop, schematic). The sampler bench reads its sweep in order, so with the
  window flip-flop in the deck its centre sample came after a 0 and its fine sweep then read 1
  everywhere, and the bench stopped at typical. Every reading lies within the +-5 ps budget. The
  cause is not mended yet. The bench must probe each skew after a reading of each sign, and the
  coupling from bbpd's slave back to its master needs a look.

Sampler bench read its sweep in order.
  Every decision of the sweep followed the one before it, so the bench measured neither
  decision point alone, and at typical it stopped because bbpd's decision point after a 0 lay
  below its decision point after a 1. Each probe now follows a setting edge 40 ps early or late,
  and the decision point after each sign is found apart.

Sampler bench brackets in PFD error.
  A first probe search bracketed each decision in PFD error. At fast two probes 0.12 ps apart
  at the source reached the PFD 0.25 ps apart, because the sampler's kickback moves the
  converters' edges with its own decision, so the bracket never closed, and at slow the search
  ran out of runs (signoff sim of bd96ac8). The brackets are now kept at the source, and each
  decision point is taken midway between the PFD errors of its two bracketing probes.

Sampler bench steps.
  Probe runs at an 8 ps maximum step stopped with a timestep too small in D5's output stage
  4.4 ns into the first run at typical. Breakpoints every 2 ps around the probed edges cost
  almost as much as 2 ps steps everywhere, because ngspice shortens the step after every
  breakpoint. With trtol at 1 the 8 ps runs pass, and at typical they came within 0.03 ps of the
  offset from a whole run at 2 ps steps without trtol.

bbpd's memory.
  The slave's data pair carried the old decision onto the master's outputs through its
  base-collector capacitance while the master regenerated. The decision point after a 1
  therefore lay 2.93, 3.96 and 2.20 ps above the one after a 0 at typical, slow and fast (sampler
  bench, signoff sim of ab9ff8e, schematic). Two npn13G2 devices, each from a master output to
  the other slave output, now cancel it, and the history is +0.15, +0.27 and +0.08 ps
  (signoff sim of 39b8a3a and 53f4091).

Neutralising devices with base on emitter.
  With the neutralisers' base tied to emitter, the spur bench's ripple deck found no operating
  point at slow with its three option sets, nor with ten more tried by hand, and ptat's core
  failed after gmin and source stepping. A lone npn13G2 wired that way needed gmin stepping even
  in a deck of its own, while one whose emitter reaches the base through a resistor did not. The
  emitters now go through 2 k. A fourth option set in the spur bench (reltol 1e-4) was tried
  first and dropped.


PFD and pump
------------

Pump mismatch over vctrl.
  Long-L mirrors alone drifted 7 % in mismatch over vctrl 0.35 to 0.85 V, because the kit's NMOS
  keeps a high output conductance even at 2 um and 0.35 V of headroom leaves the sources near
  triode. A one-unit replica branch and an amplifier pull the replica onto vctrl by trimming the
  down bias.

Replica amplifier out of range.
  The first five-transistor amplifier ran out of output range above vctrl of 0.7 V and left a
  117 mV error at 0.85 V. Both input drains now sit on PMOS diodes and the output is mirrored
  onto the bias.

Reset pulse long at slow.
  A reset path of and2, two inverters and nor2 gave 0.65 ns at slow. The clear now starts from
  Q_N, one stage earlier, and gives 0.30, 0.42 and 0.58 ns at fast, typical and slow.

Up and down out of step.
  The up driver had one stage more than the down driver, so down led by about 50 ps and vctrl
  dipped 50 mV at zero phase error. A pass gate now stands in the down path in place of the
  missing inverter.

Steering kick.
  Steering the idle current into vcm makes the source drains step by vctrl - vcm, which kicks
  the mirror gate through Cgd and recovers in about 10 ns. 5 pF from icp to vdd brought the
  error at 0.85 V from -4.5 % to -2.9 %. The full fix, a vctrl follower on the dump node, is
  still to be done.

Dip on vctrl at every reference edge.
  In lock at typical, vctrl dips by about 22 mV for about 0.15 ns at every reference edge. A
  block deck of pfd and cp into the varactor, with a probe in series with each output switch,
  showed that before either switch conducts the falling gate of the 120 um PMOS up switch
  pulls about 650 uA out of vctrl through its gate-drain capacitance for about 90 ps, while
  the rising gate of the 48 um NMOS down switch pushes back only about 300 uA. The net 30 fC
  on about 1.45 pF is the dip, and the overshoot of the source nodes returns it within 0.15 ns.
  The PFD's up and dn edges arrive within 1 ps and the switch gates within 20 ps of each other,
  and the dump switches act only on the source nodes. At zero skew the dip gives 1.38 mV at
  fref (about -59 dBc at 500 MHz/V). Wider NMOS switches (84 and 120 um), an NMOS dummy on
  vctrl gated by gdn and a 25 fF cap_cmim from gdn to vctrl each made the ripple 4 to 8 times
  larger, because charge that reaches vctrl while the switches conduct partly leaves through
  the dump switches into vcm at turn-off and becomes net charge. The pump is left as it was,
  and the spur bench judges the dip with the skew.

Spur bench settling.
  A static skew of 10 ps moves the mean of vctrl by about 5 mV, and the pump's level then rings
  at about 20 MHz for more than 80 ns while the vcm follower and the replica loop answer the new
  current. In an 85 ns run at typical the ripple at fref swung between 2.3 and 3.2 mV before it
  settled near 2.55 mV. The bench measures cycles 7 and 8, which lay within 0.2 dB of the
  settled value in that run, and prints the figure a cycle earlier beside it.

Spur bench step and operating point.
  With a 20 ps step the pump run stopped at 6.8 ns on a timestep too small in ptat's core
  npn13G2, and read the dip's fundamental 8 % high against a 2 ps step. The bench uses 10 ps
  (2 % high) and reruns at 5 ps a run that stops. At fast the whole deck found no operating
  point (gmin and source stepping failed in ptat's core), while the deck without the varactor
  converged, so every run starts from that solution's node voltages.

Sampler kickback on the feedback edge.
  The feedback source drives the sampler's data input as well as its converter, and the
  sampler's kickback moves the converters' delays with the skew itself. One calibration of
  the PFD's zero put the ends of the sweep at -11.2 and +9.5 ps at typical, and at fast the
  skew jumped from 8.6 to 10.9 ps over 0.8 ps of source lag. Each end is now found by secant
  steps and bisection over short runs, and the lag that came closest while reaching the skew
  is kept.

Sampler deck's feedback source.
  The sampler deck drove the feedback from an ideal 40 ps pulse through an ideal 1.2 kOhm,
  so its edges did not follow the corner while the reference's did. With D5 making the
  feedback the decision point moved from -2.29 to -4.02 ps at typical and from -10.03 to
  -8.93 ps at slow. D5 now drives the feedback in the deck.

Sampler offset over corners.
  With the feedback from D5, bbpd alone decided at -2.85 ps of input skew at typical and
  -5.72 ps at slow. The master's data reaches its output through the RC of its 1.33 kOhm
  loads, which grows at slow, while the clock came through a follower and a fixed 1 kOhm
  trim. The reference now passes through a copy of the master latch held transparent, with
  1 kOhm loads, in place of the trims. bbpd alone decides at +2.50, +2.49 and +1.08 ps and
  the decision point is +0.92, -1.21 and +0.48 ps at typical, slow and fast (sampler bench,
  schematic).

Sampler deck without an operating point.
  With D5's clock held at either level at the start, the sampler deck found no operating
  point at typical or at slow (gmin and source stepping failed in ptat and the PFD's
  flip-flops). Nodesets from ptat's own solution and a transient operating point did not
  help. D5's clock now starts balanced, the replica's dummies have base on emitter, and
  the bench retries with other gmin values.

Converter delay paired with a start-up pulse.
  D5 gives short pulses as its clock starts, which the converter does not pass, so pairing
  each input crossing with the nearest output put the clk_fb converter at 473 ps in place
  of 246 ps. Each output edge is now paired with the last input crossing before it.

Bias
----

ptat start-up slow.
  The start-up kick fed the core's diode node, so the sense transistor shut the kick off at a
  few uA and the core crept up over 1.3 us. The kick now pulls the mirror gate down, and the
  core starts in 0.18 us.

Start-up sense transistor over Vce.
  The sense npn's collector followed vcc while the core was off. An sg13_hv_nmos cascode with
  its gate at vcc holds the highest Vce to 2.05 V.

vcm ringing.
  A MOS follower on 100 pF had two low poles, so the output impedance peaked at 430 Ohm and the
  pump's pulses rang 27 mV. An npn follower with an RC compensation network brought the peak to 118 Ohm.

Icp drifting with temperature.
  The Vbe/R sense npn was fed a PTAT current, so Icp R rose 450 ppm/K. The PTAT share of the
  flat current was cut from 25 to 18 uA, and Icp R now stays within 0.5 % over temperature.

Logic and co-simulation
-----------------------

Co-simulation hung.
  ngspice's Icarus link holds each port in one 32-bit word, so a 77-bit output port made it spin
  forever without a message. The wrapper splits its outputs into ports of at most 32 bits.

clk_ctrl at half rate.
  adc_bridge reports an unknown level between its thresholds, and both 0 to x and x to 1 count
  as a rising edge in Verilog, so every clk_ref edge clocked twice. The wrapper holds each input
  at its last known level.

Reset release racing.
  The clk_ctrl reset synchroniser was cleared and clocked from the same clk_ref edge, so the
  release cycle depended on event order. The clk_ctrl domain is released in the clk_ref domain
  on the edge where clk_ctrl falls.

d_cosim's own delay.
  d_cosim's delay parameter defaults to 1 ns like the bridges'. It is set to 1 ps.

Clamp rescue never fired.
  The sequencer's clamp timer restarted at every change of state. A clamp in acquisition
  begins part of the way through a 32-cycle gain stage, so the timer never reached 32 cycles
  and the loop locked with the fine code on its clamp. The timer now restarts only on a
  coarse move.

Watchdog held off in tracking.
  The watchdog restarted whenever a frequency window began, and the correction windows run
  back to back in tracking, so a loop that never qualified lock stayed in TRACK without
  cal_fail. Only the search's windows restart it now.

Relock restarted without end.
  The search was restarted whenever lol was high in TRACK before lock. lol stays high until
  the next lock, so every new pass through TRACK restarted at once and the loop never locked
  again. The restart is now taken once, when lol rises.

Band-search residual over 26 MHz.
  With BAND at its nominal 15/16 count, the Icarus sweeps at band steps of 16.5 and 21 MHz left
  26.2 and -26.5 MHz after the correction, one run in 384 each, against the plan's 26 MHz. The
  search keeps a bit only when the 128-cycle count is above 128, so it stopped 0 to 78 MHz plus a
  band fast of the target, and the correction counted up to five counts there. A count can be
  off by almost one (19.5 MHz) with the window's start phase, and a count is not a band, so a
  move of n counts lands up to |19.5 n - b m| MHz from where it aims. In the failing 16.5 MHz
  run the count read 3 of a true 3.88 and three codes left 26.2 MHz. In the 21 MHz run it read
  5 of a true 4.02 and five codes left -26.5 MHz. The correction window now starts two codes
  slower than the search's result, so the count error stays within about three. Worked out over
  every count error and phase, the residual stays within 25.6 MHz for band steps of 16.5 to
  21 MHz. The sweeps leave 22.6 and -21.9 MHz (Icarus, 384 runs each), and 22.6, 19.3 and
  22.3 MHz at 16.5, 18 and 21 MHz over 1536 runs.

Carry cases of the sequencer testbench without a re-centre.
  Once the correction landed on the nearest band, no run about the carry at code 126 with
  BANDF 18 and a 1.25 MHz step made a re-centre, because half the 27 MHz wide band is 10.8
  steps, inside the threshold of 11. The testbench pairs BANDF 12 with a 1.5 MHz step and 18
  with 1.0 MHz, as the logic bench does, and each carry case makes one to four re-centres.

Residual case off its band.
  The first R2 case needed the search to end on the target's band, but the correction landed
  one band slower and acquisition started 8 steps off instead of 26. The bench now holds the
  coarse code when pfd_en rises and plants the residual from it.

Logic bench model runs slow at the edges.
  The model runs held 0.5 ps steps for 20 ps on each side of every clk_fb edge and 20 ps steps
  elsewhere, 88 time points a ns, each a hand-over to the co-simulated logic. The PFD and logic
  see an edge at the first time point past it, which the oscillator's own bound puts at most
  0.5 ps late, so the window is dropped, the maximum step is 40 ps with the oscillator
  pre-warped by (w h)^2 / 12, and the PFD error is read through the edge's tanh shape. A DR3
  case went from 668,000 time points and 73 s of CPU to 276,000 and 35 s, locking in the same
  cycle. At 40 ps the noiseless tracking case's longest run fell from 196 to 42, because the
  step-to-step spread of the trapezoidal lag dithers the phase, so cases without jitter keep
  20 ps.

Unknown outputs miscounted by Icarus.
  Icarus 13 returned 1 from $isunknown on some wide concatenations of known bits (a 7-bit and a
  60-bit vector gave 1, a 7-bit and a 56-bit vector gave 0), so the testbench's check of known
  outputs failed once the fine code grew to 80 bits. The benches test with the reduction XOR,
  which is x when any bit is x or z.

No loss of lock on a 1 ns reference step.
  A 1 ns step in lock at typical is pulled in by the proportional path without a cycle slip.
  The longest run after it is 80 to 83 decisions, the 512-cycle count stays within one (the
  step is 0.31 of a clk_fb period) and the fine code never clamps, so no lol rule fires
  (logic bench, model). No run limit can separate it from noiseless tracking (runs of 168 to
  196) or the 40 ps step at fc 3 MHz (105 to 204). Seeing it needs a phase measure, which is a
  change to the plan. The case stays a listed miss.

Model runs slow through the fine-cell bridges.
  The co-simulation drove the 80 fine cells into ngspice through 80 dac_bridge outputs and 80
  controlled sources, and a 2 us tracking run cost 40 s of CPU. The logic bench's build of the
  wrapper sums the cells in Icarus and passes a 7-bit count through seven bridges, which took
  the same run to 13 s with an identical trace.

Re-centre cases that never crossed the carry.
  The first DR14 cases used a 1.25 MHz fine step with BANDF 12 and 18 and put the target 14
  steps off one band. The correction then chose the band nearest the target, whose residual
  was below the re-centre threshold, and one case set its target from the wrong side of the
  wide step, so three of four cases made no re-centre across it. Each case now pairs BANDF
  with the fine step it stands for (12 with 1.5 MHz, 18 with 1.0 MHz) and puts the target
  near the middle of the wide step, so both neighbouring bands leave a residual above the
  threshold.

Transfer tones lost in the loop's own noise.
  The first transfer run of the model bench carried seven 1 ps tones, and their sums and
  differences left 0.03 to 0.08 ps in the bins between them. Tones sized to about 0.1 ps at the
  sampler then sank into the loop's own noise near the bandwidth, 0.03 to 0.07 ps a bin over a
  4 us span, and the gains scattered by +-3 dB. The tones now go in two runs, 1 ps from 0.5 to
  3 MHz and 2 ps from 4.25 to 14.25 MHz, in sets that put few second- and third-order products on
  their own tones.

Model runs reported no CPU time.
  The shared CPU note looks for "Total analysis time", but the model deck's rusage prints
  "Transient analysis time", so every model run showed "?". The model bench reads the transient
  lines itself.

Count-error test taken by the window.
  With the phase window in pll_ctrl, the Icarus count-error test's 60 MHz jump walks the phase
  by 19 ps a reference cycle, so the window raised lol before the count rule could. That test
  already blinds the sampler, and it now holds win high as well.

Preset cases flagged a healthy window.
  A preset case holds the target's coarse code through the band search, so the phase never
  walked and win read one level there, which sets the search fault. The logic bench now moves
  the model's oscillator one band (18 MHz) off while pfd_en is low in preset cases.

Window arming after a lol.
  Read literally, the arming rule wants every win reading high through the lock qualification.
  After a real 1 ns step, lock is qualified again about 64 clk_ctrl cycles after the event while
  win still reads low for about the first 20, so every true event would have set the lock
  fault. This was found by working the timing through before the run. The rule now demands a
  clean qualification only at the first lock after a search, and after a lol it arms again once
  64 clean cycles have passed.

Model runs lost to the reference's corners.
  Each corner of the reference PWL, six a reference cycle, was a breakpoint, after which
  ngspice cut the step to a tenth and took four or five steps to grow it back. The reference
  is now an XSPICE d_source, whose edges cost one time point each, and the cases with jitter
  take 64 ps steps. The 21 model cases fell from 10.25 to 7.25 million time points, and the
  bench from 809 s to 276 s wall on one core (a run of 7351200 one case at a time, and
  signoff sim of 8014543, model).

Time reversal in the co-simulation.
  Fed straight from the d_source, d_cosim printed "time reversal" from the Icarus shim at many
  reference edges, with Icarus a few picoseconds ahead of the time ngspice then asked for. It
  came and went with the digits of the edge times, and a 1 ps buffer did not cure it. The
  logic now takes the reference through a dac_bridge and its own adc_bridge, as it takes bb
  and win, so every input event of the co-simulation comes from a bridge.

Noiseless tracking without its long runs.
  At 7351200 noiseless tracking showed sign runs of at most 36 in lock, and the 40 ps step case
  90 after the step, against 196 and 105 to 204 recorded earlier. The reference's breakpoints
  most likely dithered the oscillator's trapezoidal lag from cycle to cycle (an inference, not
  shown by a separate run). With the digital reference they are 212 and 236, and the DR12
  tracking case's PFD error fell from 0.569 to 0.389 ps rms against its budget of 0.650 ps
  (logic bench, model, signoff sim of 8014543).

Lock declared on a clamp and on a long run.
  Lock, and with it the clearing of lol, needed only a still accumulator and a close count, so
  a code parked on its clamp was declared locked for one cycle every 128 cycles (35 times in
  77 us in the Icarus case dr20_fine_top on a copy with the old rule), and after a 5 MHz step
  lock was declared with a sign run of 1158 (model case dr4_freq5mhz on the RTL of 84a5124).
  Lock now also needs the code off both clamps and the run below 128 decisions.

Relock took the tracking window's count.
  The tracking window could end on the edge where the search started its own, and the search's
  first step then took its count of 511 and kept bit 6 (one of 130 phases in dr20_relock_21,
  where one relock ended without lock on a copy with the old counter). A window that ends as
  the next one starts is now dropped.

Two rescues for one clamp.
  The clamp count restarts on the edge after a coarse move, so the sequencer still read 32
  there and rescued again at once. Each clamp moved the code two bands and used two of the four
  rescues (Icarus cases dr20_rescues and dr20_track_rescue). A rescue now waits for the count
  to restart.

A dying clk_fb read as a count error.
  clk_fb stopping part of the way through a window left a partial count, so cal_fail came with
  cause 2. A window whose count did not move in its last clk_ctrl cycle now counts as no edge,
  which gives cause 1 (Icarus case dr20_fb_dies_gain4).

Icarus sampler decided from frequency.
  The Icarus oscillator model gave bb as frequency above target, so a sign run ended as soon as
  the code crossed, where a loop flips only when the phase error returns. bb now comes from the
  model's phase. In the sequence test the forced sign run then needed two low cycles first, and
  two undone carry re-centres read as further out because the code at the end of the 2^-6 stage
  had not settled. Undone runs are now checked for the coarse code returning.


Noise budget
------------

Kicks bunched in part of the cycle.
  The first ISF transient placed kick k at k times (5 + 1/20) nominal periods, but the
  oscillator ran at 9.946 GHz, so the 20 kicks covered only 140 degrees of the cycle. The
  periodic fit then extrapolated the ISF to an rms of 2e14 rad/C and the budget to 43 ps. The
  kicks now walk by a golden fraction of a period, which spreads them over the cycle at any
  frequency, and the budget fails when the kicks leave more than 45 degrees unsampled.

Latches with the clock held part-way.
  With every divider, the sampler and their loads in one .noise deck, and the clock held at
  levels across its transition, Newton found no operating point and the transient operating
  point ran for over ten minutes. The latch nodes are now pinned to their state in the chain
  transient through 10 H inductors, which hold the DC point and leave the nodes free at the
  noise frequencies. The converters drive an inverter in place of a flip-flop clock pin, and
  the stages run as four decks.

CML decks at slow.
  With ptat biasing the stages under test, the sampler deck found no operating point at slow
  (gmin and source stepping failed, then the transient operating point). The CML decks now
  bias every stage from a noiseless 100 uA PTAT current. ptat's noise on ib moves the tails in
  common mode, which a differential stage rejects at its crossing.

Operating point of the chain deck at fast.
  At fast the noise budget's chain transient found no operating point. Gmin and source
  stepping failed with the fast models at -40, 27 and 125 C alike, and the transient operating
  point stopped on a timestep too small with NaN on every node. Nodesets from the oscillator
  deck's operating point did not help. The deck now takes every node voltage at the end of a
  settling run of the same circuit, ramped up from zero over 5 ns and run 60 ns by gear at a
  100 ps step, as nodesets. With a 2 ns step the settling run stopped at 38 ns on a timestep too
  small in a converter's npn.

Oscillator flicker through the ISF's mean.
  The budget took the oscillator's slow noise through the mean of the ISF over the held points,
  with the magnitude of the excess current at each point. A differential kick half a period
  later is the mirror image of the same kick with its sign turned, so the ISF of the symmetric
  core has no mean. The fitted mean (0.18 of the ISF's rms at typical, 0.07 with a linear drift
  in place of the cubic one) came from the drift fit and from the frequency, which settles for
  about 1 ns after each kick, while every held point but two carries the tail's slow noise
  whole. L(1 MHz) came out at -99.2 dBc/Hz at typical in the CI sign-off run, 14.0 dB above
  Leeson's figure. A step of 0.2 mA of tail current after the kicks now measures the pushing
  (7.2 MHz/mA at typical), the slow noise goes through it, and the Leeson check compares the
  thermal part alone, as Leeson's formula does. L(1 MHz) is -111.6 dBc/Hz at typical and the
  thermal part lies 2.1 dB below Leeson's figure.

Tail pushing read while the frequency settled.
  The first tail step left 0.5 ns after each change of current out of its windows and gave
  9.0 MHz/mA at typical, against 6.7 MHz/mA from a 13 ns run with 2 ns windows. The frequency
  still moves for about 1 ns after a kick or a step of current. The windows now leave out
  0.8 ns, which gives 7.2 MHz/mA.

Pump flicker weighted as white noise.
  The pump's noise with both sources on was weighted by a fixed 20 % of the cycle in power,
  flicker and white noise alike. The sources conduct for the reset pulse (13 % of the cycle at
  typical), and chopped flicker keeps the square of that share. The budget now takes the duty
  from the pump fit and sums the pump's own flicker from every device's sources in the .noise
  run. The row fell from 0.38 to 0.32 ps at typical, and most of what is left is ptat's vcm
  reference, which conducts all the time.

Held levels on a CMOS stage.
  The PFD's stages were first treated as the CML stages are, with the output's voltage noise
  at held input levels over the output slope. A CMOS stage at its trip point has a high gain
  and a node time constant several times its edge, and the PFD came out at 0.83 ps of I's
  jitter at typical. Taking the noise current into the held output over the input's whole edge
  gave 1.2 ps of timing noise a reference cycle, because it counted charge that arrives after
  the output has crossed. The budget now counts the current only from where the output leaves
  its rail to its crossing, and divides the charge by the node capacitance times the slope:
  0.59 ps a cycle and 0.16 ps for the reference row at typical.

Sampler master held in the chain deck.
  With the copy of bbpd's master latch in the reference's path, the chain deck at fast ran with
  its feedback edges 0.38 and 1.94 ns from the start and the reference edge at 1 ns, so no
  feedback edge fell in the master's track phase after the budget's 0.6 ns of settling. The
  master held one level (80 mV of swing), the budget found no crossing to hold levels across,
  and the model bench had no figure at fast in the CI sign-off run. Where the master holds one
  level, the chain now runs again with the reference edge 0.25 ns after the first feedback edge
  past 0.75 ns, and the run stops 0.45 ns after it. At fast the rerun put the reference at
  2.19 ns and the master crossed (chain deck alone from the CI run's files, schematic).

Tail noise halved.
  The budget took half of i(tp) - i(tn) for the tail's slow excess, as for a differential
  source, but the tail current flows into the conducting side alone and shows whole in the
  difference. Its test built its input the same way, so it could not see it. The term now takes
  the difference whole, and its test feeds the tail into one side. L(1 MHz) moved from -111.6,
  -111.4 and -108.5 to -107.6, -109.5 and -103.5 dBc/Hz at typical, slow and fast (model bench
  runs of 6a9750c, model).

Leeson's check that could not fail.
  Its tolerance was 6 dB, it only printed, and its noise factor came from the same held noise
  as the estimate. It now compares the whole oscillator term with Leeson's estimate from the
  simulated tank, a stated core noise factor of 2.5 and the tail's own reading, and stops the
  budget beyond 1.5 dB. It reads +0.17, +0.64 and +0.06 dB at the three corners (same runs).
  Part of the stated factor (0.9 of 2.5) was set after the run at typical, so at typical the
  check holds that run's figure.

Pump noise at vctrl.
  The pump's noise was read at vctrl, but the varactor sees vctrl against its gates on vvar.
  The deck now reads it across the varactor. With both sources off at typical this is 30.6 and
  43.4 nV/sqrt(Hz) at 1 and 5 MHz, against 53.9 and 54.9 at vctrl.

Modulator taken as white.
  The delta-sigma term assumed white quantisation at the preset's step. A first-order
  modulator at a nearly constant fraction gives lines instead. The budget now sweeps the
  fraction and uses the largest step in use at the corner, which gives 0.458 ps at typical where
  white quantisation at the preset's step gave 0.371.

CML stages sharing one operating point.
  D2 to D5 and the clk_fb converter ran in one deck, so every .noise run solved the operating
  point of all five stages, and D5 with the sampler as load needed about 1100 gmin iterations
  a level. The deck took 40 s at typical and 70 s at slow. Each CML stage now runs as its own
  ngspice run, which takes 4 s at typical and 15 s at slow with the same noise within 2e-7.

Nodesets that cost more than the solve.
  An iteration of the chain deck with its 1578 nodesets took about 26 ms against 4 ms without
  them, and its direct Newton always failed before gmin stepping found the point. The first
  option set now skips direct Newton, solves with KLU and leaves out source stepping: 32 s a
  run in place of 68 s at typical, with the same waves within 0.5 mV. At fast that set fails
  after 11 s and the old one finds the same point as before.

Level weights counted in time steps.
  Placing the chain's reference edge in the run, 0.5 ps later than the rerun placed it, moved
  the clk_ref converter's edge jitter from 24 to 62 fs, because each level's weight is a count
  of 2 ps time points and an edge crosses the middle levels in two or three of them. That
  change was withdrawn. No fix has gone in yet; weights taken from the interpolated crossing
  times of the level bands would remove it.


Loop and benches
----------------

Ripple pole with the varactor.
  Cr was sized against the pump's own capacitance, but the varactor adds about 0.35 pF on
  vctrl, and the pole came out at 38 MHz, under the 45 MHz floor. Cr was cut to a 22.5 um
  cap_cmim, and the pump fit now measures the pole with the varactor attached (54.5 MHz at
  typical).

Logic stuck unknown at power-up.
  With rst_n rising along with vdd, the co-simulated logic never saw a falling edge on rst_n,
  so its divider stayed unknown and clk_ctrl never ran. The benches give rst_n a short high
  pulse before holding it low, as a board would assert reset during power-up.

Settling run a period off.
  The settling run released rst_n at 2 ns and the model at 5 ns, so the register writes fell
  one reference edge apart. The settling run's oscillator, placed from the model's timing,
  started a whole period late, and the PFD saw a 3.2 ns error. Both decks now release rst_n
  at 5 ns, and the bench stops when the first compared error is more than 20 ps off the step.

Error lines not caught.
  In Tcl's regular expressions \b is a backspace, not a word boundary, so the bench never
  matched ngspice's error lines. The pattern uses \y.

Repeated time points.
  ngspice printed two time points alike where the oscillator model shortened its step below
  the printed digits, and the measurements refused the file. The bench keeps the later row of
  each such pair.

Whole loop too slow for a corner.
  The whole analog top on transistors costs 41 ms of CPU a 2 ps time step, about 2.7 hours for
  a 480 ns run. The loop bench uses the settling run and the ten-cycle transistor run in its
  place, and the whole run is a make target.

Pump not settled at the step.
  In the settling run bias_en came from the logic, about 100 ns before the loop closed. The
  pump's 5 pF gate node had not recovered from the bias turning on, so vctrl still sat 50 mV
  above vcm, the oscillator ran 25 MHz fast, and the response rang. The bias is on from the
  start in the loop runs, as the sequencer leaves it after its 1.2 us wait, and the cold start
  is the start-up bench's own case.

Simulator crashes.
  ngspice 45 crashed with a segmentation fault in some loop runs, under signoff and in CI, and
  not when the same deck was run from a shell. Setting TERM seemed to cure it, but CI then
  failed with an ngspice failure in the loop bench at typical, and later runs at slow and fast
  crashed twice in a row in the model's deck, before its first time point was written.
  Whether a deck crashed followed how memory happened to lie: the model's deck at slow crashed
  for 5 of 80 lengths of the start-up file's folder name and ran for the others. The same scan
  with one part of the deck changed at a time gave 2 to 6 crashes for every change that kept the
  co-simulation's bridges on differential %vd ports to gnd (no oscillator model, no filter
  model, no XSPICE PFD, an absolute co-simulation path, no spaces in the port lists, no delay,
  the logic flattened), and none with the bridges on single-ended ports: 0 in 160 runs over two
  deck lengths, against 5 in 80 for the same deck before. The bridges now use single-ended ports,
  TERM is left alone, and a run killed by any signal, not only a segmentation fault, runs once
  more and says so in the bench's log. A crash is never taken as a result. The decks also keep
  only the vectors the bench reads (38 MB for the settling run instead of every node).

Settling run at slow and fast.
  At slow and fast the settling run stopped with a timestep too small in bias npn13G2s of ptat
  and bbpd (at 163 ns at slow, at 1.04 ns at fast), under the trapezoidal rule. Tighter
  tolerances (reltol 1e-4) carried slow past that point but failed fast at the first time
  point; gmin, rshunt and the oscillator's step control did not help. Gear ran both decks
  through, and the settling run, which holds no LC tank, now integrates by gear. Its cost, a
  1.2 MHz frequency error of the behavioural oscillator at the 10 ps step, is in the loop
  bench's description.

Operating point of the transistor run at fast.
  At fast the transistor run's locked pass, which holds fine code 36 where its free pass held
  30, found no operating point: gmin stepping, source stepping and the transient operating
  point all failed, the last on ptat's core npn13G2. Nodesets on ptat's core alone did not
  help. The locked pass now starts its operating point from every node voltage of its own free
  pass's solution, and converged at once.

Supplies cut off inside the analog top.
  The first run of the power bench drew no current from either supply, and the tank died
  away. ngspice had replaced pll's supply ports, the 100th and 101st of its 102, with new
  nodes named {vcc} and {vdd} that nothing else reached. It did so when the deck held a
  .param of its own besides the corner's vdd and vcc. In a test deck a subcircuit with 99
  ports ahead of vcc lost it with the corner's parameters alone, and with 98 it did not. A net
  named like no parameter was never affected. The loop bench met the same with 80 fine cells:
  pll's vdd, its 101st port, floated, the converters gave no clock and the free pass stopped.
  The power bench names the supply nets supply_cc and supply_dd, and the loop decks name the
  1.2 V net dvdd.

Power bench out of lock.
  With the reference starting at 1 ns, clk_fb led clk_ref by 337 ps when pfd_en rose, so the
  pump pulled vctrl down to 0.36 V and the oscillator ran 50 to 70 MHz low in the measuring
  window. The reference now starts at 0.663 ns, read from that run's free-running edges, and
  the PFD error over the window stays within 0.1 ps.

Last time step at the stop time.
  The transistor run's free pass stopped at 6.1 ns, on the 2 ps grid, where ngspice took a last
  step of 2.5e-24 s and stopped with a timestep too small in ptat's start-up sense transistor.
  The stop time now lies off the grid.

Operating points at fast.
  With the 80-cell logic the settling run found no operating point at fast, and the sampler deck
  found none at any corner while its PFD was enabled from the start. Both decks run at reltol
  1e-4, and the sampler deck raises pfd_en at 0.5 ns. The tighter tolerance costs the settling
  run at fast 83,653 time points.

Settling run's offset is not the sampler's.
  The settling run's pfd_offset_ps (+5.8 ps at typical) was read as bbpd's decision offset, but
  the sampler deck puts the decision at -2.3 ps at typical. At the tracking shift of 12 the
  integral path moves about a fortieth of a fine step in the run's 100 cycles, so the loop
  settles where the proportional path cancels the behavioural oscillator's gear error and the
  pump's net charge. The sampler's offset is now measured by its own deck, which puts it at
  +3.6 ps at fast and beyond -7.1 ps at slow. That spread needs a circuit change, not a trim.

Transistor run held off by the pump.
  At typical the transistor run's PFD error stopped at 26 ps from the seventh cycle on, while the
  model's fell to 15.7 ps. The tank followed Kvp times vctrl in every cycle, but vctrl's rise
  fell from 17 mV in the third cycle to 1 mV in the tenth with the error unchanged, so the pump's
  net charge for a given error collapses in the first 30 ns after pfd_en, which fits the
  steering kick's recovery. The tank's own frequency also fell from +1.9 to -0.75 MHz over the
  ten cycles as the npn13G2s heated. The model step run now uses the transistor run's mean
  open-loop frequency. The step now comes about 2.5 ns after the transistor run's start instead
  of about 14 ns, to save time, which puts more of the start-up transient inside the ten cycles.
  The row is still missed (26.4 % at typical, 33.3 % at fast in the loop bench's own runs); the
  fix to build is pfd_en raised a few cycles ahead of a step taken in lock.

Operating points after the vvar change.
  With vvar's replica on a CTAT current, the CI sign-off run found no operating point in ptat's
  core npn13G2 in the loop bench's transistor free pass at slow and fast and in the spur bench's
  pump deck at fast, so those rows had no figure there. Gmin raised to 1e-10 S let the free pass
  converge at both corners, where a 1 Tohm shunt on every node helped only at slow. The loop's
  transistor and settling decks now run at that gmin, and the pump deck starts ptat from the
  spur bench's own start run with the shunt, which moved the pump currents by under 0.01 %. The
  loop then locked at all three corners (loop bench runs after the change, schematic).

Operating points after bbpd's clock copy.
  With the copy of bbpd's master latch in the reference's path, the CI sign-off run found no
  operating point at fast in the loop bench's transistor free pass (ptat's core npn13G2, at
  gmin 1e-10 S) and in the noise budget's chain deck (at the default gmin), so the loop and
  model rows had no figure there. Run to their operating points alone, the free pass converged
  at fast with gmin 1e-11 S and failed with 1e-9 and 1e-12, the settling deck at fast failed
  with 1e-10 and converged with the others, and the chain deck converged with 1e-11 or reltol
  1e-4 and failed with 1e-10 and 1e-12. No single value served every deck at every corner. The
  loop's transistor and settling decks and the chain deck now read their solver options from a
  file of the run, and a run that finds no operating point is made again with the next set of
  a short list, first the one that served before, and says so. The locked transistor pass
  starts with the set that served its free pass.

Model's oscillator set from a disturbed vctrl.
  The transistor run took the step 2.5 ns after an operating point at which the tank had not
  started, and the tank's swing reaches vctrl through the varactor, so vctrl's level before
  pfd_en sat 5 mV above vcm. The bench read the tank's own frequency against that level and set
  the model step run's oscillator about 4 MHz fast at typical (+0.52 MHz where the pump fit's
  vcm gives -3.61 MHz), about 16 ps of static error with the proportional path alone. The same
  model step run with -3.61 MHz gives 3.56 % on the CI sign-off run's own transistor run at
  typical, against 27.97 %. The pump's net charge had not collapsed after pfd_en, so the cause
  recorded under "Transistor run held off by the pump" was wrong. The tank's frequency is now
  read against the pump fit's vcm, and both runs take the step after five reference cycles in
  lock. step_error_pct came to 9.58 % at typical, 11.69 % at fast and 12.75 % at slow (loop
  bench runs, schematic).

vcm moved by the pump's charge.
  R returns the pump's net charge into vcm, and after the step vcm rises by up to 2.4 mV and
  swings back, while the net charge through R falls from about 1.1 to about 0.7 times the fitted
  pump's over ten cycles (transistor runs at the three corners, schematic). The model holds vcm
  still, so this is most of what is left of step_error_pct at slow. A lower output impedance of
  ptat's vcm buffer in the tens of MHz would remove it. No circuit change is made yet.

Window bench readings lost.
  The window bench first lost its first reading, because a reference edge only 1.7 ns after the
  one before left the converter too short a low phase, and one period is now left out after the
  warm edges. At slow, moving the warm edges put a PWL point before zero and D5 started in the
  other phase, so the warm edges stay in lock and every offset read back is checked against the
  one placed. The last reading was cut off at slow, where clk_ref comes 0.35 ns late, and the
  tail is now 0.75 of a period. The sampler bench has the same tail and loses its last reading at
  slow. At a 10 ps maximum step ngspice lost ptat's core with a time step too small, so the window
  bench uses the sampler's 2 ps step, and at fast it needs 60 minutes.

Noise decks named div2's inner nets.
  The noise decks read D2 to D5's master latch as v(xd2.mp) and so on, which broke once mp and mn
  became ports of div2. The outer nets now carry those names.

Pump fit's operating point at fast.
  With the window's two bias outputs on ptat, the pump fit's AC deck found no operating point at
  fast: Newton ran ptat's core and its thermal node to NaN within the default 100 iterations,
  whatever gmin was tried. The same deck converges to the same vcm (0.5998 V) with itl1=1000,
  noopiter or reltol=1e-4. The configuration now raises itl1 to 1000 for every simulation, which
  changes no operating point that converged before.

Spur sweep's end moved by the step.
  At a 10 ps maximum step the -10 ps end of the spur sweep stopped on a time step too small, and
  its rerun at 5 ps reached the PFD at -8.60 ps, 1.4 ps from where the short runs at 10 ps had
  placed it, so the bench stopped at typical after ref_rx's faster edge. Every pump run of the
  spur bench now takes 5 ps.

Settling deck without an operating point at fast.
  In the CI sign-off run of 40cb1fc the loop bench's settling deck found no operating point at
  fast with any of gmin 1e-10, 1e-11, 1e-12 and 1e-9, and at slow only with the last. Newton
  meets a NaN in a thermal node of an npn13G2 at once, and gmin and source stepping then fail.
  Leaving out the window's flip-flop, the old ref_rx, ptat's two new outputs, the behavioural
  oscillator, a higher itl1, noopiter or reltol=1e-4 did not help (runs of that deck's operating
  point alone). With 1 Gohm from every node to ground (rshunt=1e9) source stepping completes, so
  the loop bench now tries that as a fifth option set. What sends Newton to the NaN is not
  found yet.

Reference edge sets the dividers' start.
  The power bench's first free pass gave the reference an edge at 0.1 ns. That edge flipped
  D5's first state, so clk_fb's phase there was half a period away from the locked pass's, and
  the locked pass found no second feedback edge. The free pass now holds the reference until it
  has clk_fb's edge and then gives one edge to measure the reference path's delay. The locked
  pass gives no reference edge before that time either.

Locked pass from the free pass's nodesets.
  The power bench's locked pass started its operating point from the free pass's solution, as
  the loop bench does. At typical this went through gmin stepping to another state of ptat,
  with the tank 99 MHz high, and the rest check failed with a mean PFD error of -838 ps. The
  locked pass now finds its own operating point, starting with the option set that served the
  free pass.

First reference cycle still settling.
  Over the first reference cycle after clk_fb's first edge, the dividers' delay still grows by
  about 2 ps at typical and 4 ps at slow. At slow the PFD error drifted +2.09 ps against the
  2 ps bound. The power bench now measures the cycle that starts at the next feedback edge,
  where the drift is -1.1 to -1.9 ps at the three corners (signoff sim of 56d9903, schematic).

Progress timer in the loop tests.
  tests/loop.test defines a proc named clock, which replaced Tcl's own, so spice::wait_run
  failed from the commit that added progress lines, and seven of the loop tests failed. Its
  pipe also ended as soon as the shell handed ngspice's output to the log, so no progress line
  printed. wait_run now reads ::tcl::clock::seconds, and ngspice keeps the pipe open on a
  third descriptor until it ends.

Newton's limit of 1000 in every deck.
  The project's [spice] options raise itl1 to 1000 for the pump fit at fast, and every deck
  inherits it. Every operating point of the noise budget's held decks, of the chain deck from
  its nodesets and of the oscillator fit fails direct Newton and is found by gmin stepping, so
  each paid 900 more iterations first. With 1500 nodesets a chain iteration cost about 140 ms,
  and the chain deck took 281 s at typical. These decks set itl1=100 (the chain tries it first),
  which gave identical output files at typical and, for the held oscillator, PFD and ISF decks
  and the oscillator fit, at slow or fast as well.

Fits side by side under signoff.
  osc_batch and pump_fit started their runs together when no script ran between them, so the
  model bench ran two oscillator fits and then three pump fits at once whatever PLL_JOBS said,
  and its noise decks ran side by side unless PLL_JOBS was 1. Every part now runs one ngspice at
  a time unless PLL_JOBS asks for more.

Model rows through the fine-cell bridges.
  The model bench's transfer and lock runs still drove the fine bank through 80 dac_bridges
  after the logic bench had moved to a count. They use bench/model/loop.sp with the 7-bit count,
  17 s in place of 54 s for a transfer run at typical, with feedback edges within 0.14 ps.

Transistor run's operating point from nodesets.
  The loop bench's locked transistor pass started from 1686 nodesets of its free pass, which
  made each Newton iteration about 25 times slower and cost 330 s of operating point at
  typical. The locked pass now starts at the free pass's own codes and moves to the held fine
  code 0.1 ns in, and its operating point takes about 13 s.

Settling run at a 20 ps step.
  The settling run was tried at a 20 ps maximum step with the pre-warp measured on the
  behavioural oscillator alone. The pre-warp overshot in the real run, and the PFD error settled
  at -10 ps while it still drifted by 4 ps across the lock window. The step stays at 10 ps, and
  gear's frequency loss at that step (124 ppm) is now measured at the start of the run and
  pre-warped, which removed about 5 ps of false static offset from pfd_offset_ps.

Divided-clock count at zero error.
  Counted between reference edges, an error that crosses zero reads 2 and 0 divided edges in
  neighbouring cycles, which made the pre-warped typical settling run of f521c25 read as
  unlocked. The settling run now counts over cycles centred on the reference edges, and a
  missing edge still fails.

Agreement of two different loops.
  model_agreement compared a transistor run that held its codes with a model whose integral
  path moved the fine code, set the model's oscillator to the transistor run's mean open-loop
  error though that error ramped, and took the largest gap with no baseline. The model's step
  run now runs on the transistor run's own reference edges, pfd_en and held codes, with the
  tank's drift as a line fitted to the five cycles before the step, and each run is taken from
  its own level before the step, with the end slopes compared too. At fast the figure rose from
  11.9 to 20.29 %, over the specification's 20 %. From the sixth cycle after the step the
  transistor loop's correction falls 5 mV below the model's. About half of that is ptat's vcm,
  which swings from +2.35 to -2.40 mV, and the rest is the pump's part falling at larger error
  (14.0 against 16.5 mV), and the model's filter has neither (loop bench, signoff sim of
  087488a, schematic against the model).

Settling deck's operating point.
  A settling deck that drove the fine bank as a count of cells, or that carried a second
  behavioural oscillator, found no operating point under any option set, so neither is used.

Spur bench operating points.
  Every run of the ripple deck started from .nodeset lines for about 470 nodes, taken from a
  start run without the varactor. With them the operating point took about 2,500 Newton
  iterations at about 18 ms each, 43 of the 48 s of a short run at typical, while the same deck
  without nodesets converged in 3.4 s, and in 1.7 s with gmin stepping at once (noopiter). The
  bench now has no start run and no nodesets. It tries noopiter, then ngspice's own order, then
  gmin at 1e-10 S, and starts each run with the set that served last. At fast only the default
  order converged, and nodesets on the sampler's output latch alone made it fail, so they went
  too.

Spur bench Kvp at code 64.
  The bench took Kvp at coarse code 64 at every corner, which at slow ran at 9.45 to 9.49 GHz,
  outside the codes in use. It now finds the codes that serve 10.25 GHz at the corner (a
  straight 1/f^2 through coarse 32 and 96, a run at the chosen code, then a pair about vcm that
  must land within 5 MHz, counts corrected for the trapezoidal step) and takes Kvp there:
  458.9 MHz/V at coarse 42 fine 34 (typical), 458.9 at coarse 24 fine 39 (slow) and 497.1 at
  coarse 65 fine 41 (fast), against 442.2 at code 64 at typical (spur bench runs of 6eac226,
  schematic).

Spur bench settling.
  The ripple was read after 6 cycles while the cycle mean of vctrl still moved 0.3 to 0.6 mV a
  cycle, and moving the window back by 1 to 3 cycles raised it from 2.68 to 3.26 mV at typical.
  The pump's mean current, Ip skew fref, is now held into vctrl by a bench source until the
  first edge, the run lasts 20 cycles, and the ripple is read in cycles 16 to 19 in two windows
  that must agree within 5 %, after the cycle mean has moved less than 0.1 mV a cycle over
  them. A run that still moves is made again for 40 cycles from the mean current of its own
  last cycle. At slow and fast the -10 ps run needed that second run. Settled this way, the
  worst ripple is 2.50, 3.01 and 3.24 mV at typical, slow and fast (spur bench runs of
  6eac226, schematic), below the 3.26 mV that the unsettled window read at typical. A six-cycle
  scout for the held current left the -10 ps run at typical moving 0.19 mV a cycle after two
  runs of 14 cycles, so it was dropped.

Spur bench timestep at the sampler's zero.
  At -10 ps of skew the feedback edge reaches the sampler near its own zero, so its latch
  resolves slowly at every rising edge. Runs at 10 ps steps stopped on a timestep too small 40
  to 50 ps after a rising edge, with the trouble named in the sampler, ptat's core or ref_rx's
  tail, and the skew at the PFD moved by up to 2 ps with the step pattern about the edge.
  Breakpoints every 5 ps from 20 ps before to 120 ps after each rising edge now keep the steps
  there at 1 to 4 ps, and the 5 ps step of every run is gone. At fast the runs at 10 ps then gave
  the skew within 0.03 ps of runs at 5 ps, and the ripple 0.6 % lower at +10 ps and 2.2 % higher
  at -10 ps, under 0.2 dB of spur.

Stop and resume in the spur bench.
  A control block that paused the ripple run after every cycle, measured the cycle mean and
  resumed until it settled was tried and dropped. A resumed run sometimes paused again one step
  later, short of its stop, and the run at typical took about 30 s of CPU a cycle instead of
  3.5 s. The bench runs a fixed count of cycles instead.

Model agreement at fast with vcm's source.
  A second attempt at the agreement gave the model's step run vcm's measured source impedance
  (an AC deck into ptat's vcm: about 10 ohm at DC, rising to a damped peak of 121 ohm at
  26.3 MHz at fast, then about 90 pF, carried as a four-element source) and returned the pump's
  dump currents to it. step_error_pct moved from 20.31 to 20.77 % at fast (11.80 % at typical,
  7.54 % at slow, loop bench runs of that trial, schematic against the model), so the trial was
  not kept. With the pump and ptat alone and a constant 40 ps error, vcm rings at about 31 MHz
  (+2.06 mV, then -2.10 mV) and vctrl's part above vcm rings in phase from 22.8 to 17.4 mV (a
  run of the pump deck at fast), while the fitted source gives at most 0.7 mV. The likely cause
  is the down current's matching loop, which follows vctrl and draws from vcm, acting with
  ptat's follower. No run has checked that yet. The next step is to fit the pump's own response
  to an error step and carry it in the model, in the model bench and the step run alike.

Power bench's first period.
  With the clamped core, clk_fb's first edge after the free pass's search time came at 0.38 ns
  and the next at 3.03 ns, a short count of 26.5 tank cycles as the dividers started, while the
  bench took that first edge as the base of a whole period. The reference then met the PFD
  567 ps late and the bench stopped with the loop not at rest (power bench, signoff sim of
  557ce47, schematic). The free pass now takes clk_fb's second edge as the base, and the bench
  gave 82.10 mW with the PFD error at -2.63 ps mean (signoff sim of 97bf7e0, typical).

Transfer tones that swamped the sampler.
  The model bench's transfer runs carried 1 ps and 2 ps tones, which left 0.77 and 3.7 ps rms
  at the sampler against 0.43 ps from the loop's own noise (0.155 ps of injected jitter and the
  fine bank's delta-sigma pattern, typical fits). The bang-bang gain fell with it, and the bench
  read no peaking where the linear loop gives 0.55 dB at the injected jitter alone. A noise run
  now measures the error at the sampler, the low tones are sized from the linear loop's error
  gain to half of it, the linear loop takes its bang-bang gain from the whole error of those
  runs, and peaking_db is the worse of the bench's and the linear loop's figure.

Small tones near the bandwidth.
  Tones of 0.1 to 0.2 ps, single and in pairs of opposite sign with the same seed, scattered
  the gains by 2 to 4 dB from 4 to 14 MHz over a 4 us span, and the pairs did not cancel the
  loop's own noise (hand runs of the model's transfer deck at typical fits). The high set at
  0.12 to 0.18 ps gave -3 dB points near 4.8 and 3.9 MHz from two seeds. The high tones now put
  twice the noise on the sampler, since the gain there is the pump's (the linear loop's -3 dB
  point moves from 4.55 to 4.52 MHz between 0.3 and 1.3 ps), and both sets run over 8 us.

CI over its wall time after the repairs.
  The whole .ci/run of cb54d96 took 53.6 minutes against 45, though its CPU time (206
  minutes) kept within 240. The loop bench at fast took the longest, and it starts only once
  the osc bench, now about 7.5 to 8 minutes a corner with the clamped core's runs and limits, frees
  its places. The loop's settling run took 855 to 1141 s of analysis and its transistor run 565
  to 848 s, against 500 to 570 s and 300 to 400 s in the run of 28086db. A copy of 100 ns of the
  settling deck at typical gave the same time points and iterations with 84a5124's bbpd and
  ptat as with the new ones, so those circuits did not add steps to it. The settling run now
  uses a phase-integrating oscillator at a 50 ps step under trtol 3, the transistor run finds
  its operating point at once at fast, and the osc, model, spur, sampler and power benches were
  cut. The whole .ci/run of a clean clone of 506241d took 20.6 minutes and 95 CPU minutes, the
  loop bench at fast 15.6 minutes of it.

Power bench in one run.
  The locked pass was run on from the free pass, with the reference and pfd_en moved in the
  same run, which took 100 s of analysis instead of 150 s at typical. The free pass's
  measuring edge then came 2.8 ns ahead of the first compared edge, where the separate locked
  pass holds the reference still. That edge moved by +0.88 ps and pfd_drift_ps read -2.01 ps,
  past the bench's 2 ps bound (signoff sim of 212323c, schematic). The passes stay separate,
  and KLU on the whole top cut their time by a quarter instead.

Spur bench's second ripple run.
  A ripple run whose cycle mean still moved after 20 cycles was made once more from the start
  for 40 cycles, which took 190 to 200 s at slow and fast. The run now stops at the end of
  each cycle from the 20th on and goes on until the means settle. The -10 ps runs went on to
  24 cycles (signoff sim of 2426f2f at slow and 84d77fe at fast, schematic).

Spur bench's operating point at fast.
  At fast the ripple deck found no operating point with noopiter alone, nor with ngspice's own
  order at +10 ps, and three failed tries cost 47 s. Gmin at 1e-10 S with noopiter served
  every deck of the bench at the three corners, so it now goes first.

Spur bench's second skew from the first.
  The +10 ps short runs were started from the -10 ps run's offset of lag from skew. The offset
  differs by 0.1 to 0.2 ps with the sign, so the first try landed 0.13 to 0.2 ps short of
  +10 ps, inside the search's tolerance, and the spur read up to 0.11 dB low (signoff sim of
  29f9aba's code). Both skews start from the guess again.

Transistor run's operating point at fast.
  In the CI run of cb54d96 the transistor run found no operating point at fast with any gmin
  set under KLU or with the first four under Sparse. Only rshunt=1e9 under Sparse served, after
  about 6 minutes of failed runs, and its 1 Gohm then loaded every node of both passes while
  Sparse factored (138 s against 50 s with KLU). Newton from zero fails in this deck at every
  corner, and ngspice's gmin stepping, which lowers gmin tenfold a step, failed at fast under
  KLU. The first set now halves gmin a step and skips Newton from zero, and it serves at once at
  every corner (signoff sim of 05a6020). Without the shunts the fast free pass runs 0.96 MHz
  slower, holds fine code 39 instead of 40, and step_error_pct reads 17.80 % instead of 17.90 %.

Transfer runs at a 40 ps step.
  A 40 ps step took a third off each transfer run, but the error at the sampler rose from 0.404
  to 0.454 ps in the noise run at typical, against a spread of 0.003 ps between two random
  realizations at 20 ps. The runs keep 20 ps.

Pre-warp left a static error in the settling run.
  The quadrature oscillator lost 124 ppm under gear at the settling run's 10 ps step, and the
  bench pre-warped it by the loss of the oscillator alone. The short steps around the pump's
  pulses lose less, so the pre-warp overshot and left -1.0 to -1.5 ps in pfd_offset_ps. The
  settling run now uses a phase-integrating oscillator, exact at any step, and pfd_offset_ps
  moved by +1.33 ps at typical and +1.49 ps at fast (signoff sim of d8b299e and 56b40fe,
  schematic).

trtol under XSPICE, and ptat's core at looser settings.
  ngspice forces trtol to 1 wherever XSPICE devices are present, which held the settling run's
  transistor edges at a few picoseconds a step. Under trtol 7 (and more often at reltol 3e-4 or
  1e-3, or at trtol 14) ptat's core stopped the run with a timestep too small, at typical at
  311 ns in signoff sim of d8b299e, the same point twice. The bench first printed ngspice's
  error before running again under trtol 1, and signoff took the line as a failure of the
  bench; the line now names only the stop. The option sets now give trtol 3, under which the
  deck went through at all three corners in hand runs.
