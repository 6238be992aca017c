Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
requirements and the plan. Each finding below was shown by arithmetic or a phase-domain
model, and the plan was changed before design started. A second review of the plan
added the cases R1 to R4, and a review of the changes that followed the first loop found
DR12 to DR17. A review of the netlists, RTL, model and noise budget of dd52428, with short
decks of its own, found DR18 to DR22, and a review of the benches against their run folders
found DR23. The last column
names the test or run that covers each case, or the item of ``signoff/pending`` under which
it still waits.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - DR1
     - The bandwidth was budgeted as the crossover fc. With Kvp at 650 MHz/V the ripple pole
       and the 2 ns loop delay put the -3 dB bandwidth at 8.1 to 8.9 MHz, over the 8 MHz row.
     - Breaks a binding row
     - The -3 dB bandwidth is budgeted instead: fc of 4.0 MHz at typical (Ip R = 1.8 V),
       Kvp held to 350 to 600 MHz/V, ripple pole at least 45 MHz, loop delay below 2.4 ns.
     - Model bench at every corner, with the noise budget's sampler jitter injected (bandwidth in the
       README), and ``make review`` at typical: Kvp 350 and 600 MHz/V give 3.56 and 6.67 MHz,
       ripple poles of 45 and 67 MHz give 5.32 and 4.92 MHz, with no peaking (model, fits from
       the schematic).
   * - DR2
     - The integral zero moves up as the sampler's jitter falls. At 300 MHz/V and 0.4 ps of
       jitter it sat at fc/5, and peaking reached 1.5 dB.
     - Breaks a binding row
     - Tracking gain of 2^-11 of a fine step per decision, and bandwidth and peaking are
       measured with the loop's own jitter injected as seeded reference timing noise.
     - Model bench peaking at every corner with the noise budget's sampler jitter (0.16 ps at typical,
       below the plan's 0.25 ps), and ``make review`` at typical with 0.25 ps and Kvp 350
       MHz/V: 0 dB (model).
   * - DR3
     - At the acquisition gain the bang-bang path limit-cycles in runs of 26 to 49 decisions,
       so a lock test on short runs never passed and a relaxed one declared lock 4.5 steps off.
     - Breaks the loop
     - The gain steps down on a fixed schedule, and lock is judged only at the tracking gain.
     - Logic bench (model): from presets at fc of 3.0 and 6.5 MHz with 0.1 and 0.5 ps of injected
       jitter, every case reaches the tracking gain 1.64 us and declares lock 2.47 us after
       pfd_en.
   * - DR4
     - lol on a run of 64 equal decisions fired during the bench's own 40 ps step and during
       noiseless tracking.
     - Breaks the loop
     - lol on a 32-cycle clamp, a count error above 2, or a run longer than 512 decisions.
     - Logic bench (model): 20 us of noiseless tracking at fc = 3.0 MHz (longest run 212) and a 40 ps
       step there (longest run 236 after the step, signoff sim of 8014543) raise no lol, and a 5 MHz oscillator step raises lol 1.67
       us after it. A 1 ns reference step is pulled in by the proportional path with runs of at
       most 80 decisions and the count within one, so none of those rules sees it. The phase
       window below sees it: in the logic bench (model) a 1 ns step raises the window's lol at
       7.33 us (late reference) and 7.32 us (early reference), the sequence stays in TRACK,
       lock is qualified again at 8.56 and 8.55 us, and the rule arms again at 8.57 us. The
       20 us tracking, 40 ps and 5 MHz cases, DR3, DR12, DR14, R2 and the cold start raise no
       window lol and arm the rule (logic bench at typical, model).
   * - DR5
     - A count over 128 or 256 reference cycles resolves 78 or 39 MHz against an 18 MHz band, so
       the search could leave 96 MHz, beyond the fine reach and sometimes beyond the varactor.
     - Breaks the loop
     - Seven 128-cycle steps, then one 512-cycle correction scaled by the BAND register. The
       worst residual is about 26 MHz.
     - Logic bench, Icarus band-search sweeps at band steps of 16.5 and 21 MHz over 48 targets and 8
       count phases: worst residuals 22.6 and -21.9 MHz, with the correction window counted two
       codes slower than the search's result (26.2 and -26.5 MHz before that change). Denser
       sweeps of 1536 runs at 16.5, 18 and 21 MHz left 22.6, 19.3 and 22.3 MHz. ``make
       logic-sweep`` around the model (32 runs at band steps of 16.5 and 21 MHz) left at most
       16.8 MHz and no run outside the fine reach (commit b39720c), against 21.4 MHz before the
       change. Model lock_us at every corner.
   * - DR6
     - bias_en came from the logic, whose clock passes through blocks that bias_en fed, so
       nothing could ever raise it.
     - Breaks the loop
     - ptat, ref_rx and the clk_ref converter are always on, the logic's reset is released
       after 16 clean clk_ref edges, and bias_en gates only the switched blocks.
     - ``make startup`` (bench startup) at typical, slow and fast, at slow with -40 C, and at fast
       with 125 C at 2.625 V and at 2.375 V and 1.14 V: clk_ctrl runs 5 cycles before bias_en,
       which rises at 0.211 us in every run. ptat_start.sp at the same corners: the core starts
       by 0.22 us and every output settles within 1 % by 0.77 us (schematic).
   * - DR7
     - The count window was handed to the clk_fb domain, so a dead oscillator hung the search
       and cal_fail never rose.
     - Breaks the loop
     - clk_fb clocks only a free-running Gray counter that clk_ctrl samples, and every state has
       a watchdog.
     - Logic bench, Icarus cases: clk_fb stuck low (cal_fail after 1.73 us), clk_fb fixed at 250 MHz
       (6.45 us), targets 100 MHz and 1.5 GHz above the top band and 100 MHz below the bottom
       (8.06 and 6.45 us), each with its cause in STATUS, the codes held and no unknown output.
   * - DR8
     - Trapezoidal steps of 2 ps run the tank 13 MHz slow. Presets from a bench with other step
       control were several MHz off, which the tracking gain can't remove in a 500 ns run.
     - Breaks the lock rows
     - Presets come from free-running passes of the same transistor deck with the same options
       and step. Lock is judged on the PFD error's peak-to-peak and mean, and the mean is
       reported as pfd_offset_ps.
     - Loop bench: presets come from a free-running pass of the transistor deck with the same step.
       The sampler's decision point is measured by its own deck (``make sampler``): +0.92, -1.21
       and +0.48 ps at typical, slow and fast since the reference reaches bbpd's clock through a
       copy of its master latch, and -2.83 and +2.57 ps at slow and fast with the phase window's
       flip-flop beside it (schematic). At typical that bench now stops, because bbpd's decision
       after a 0 lies 2 to 3 ps below its decision after a 1 (pending ``sampler_history``). ``make review-dr8`` runs two planted slips at slow
       on copies of commit b39720c (schematic). With the settling run's fine preset 2 MHz off,
       the loop bench still reads locked, with pfd_offset_ps -7.07 (+1.85 without the slip),
       settle_ns 89.1 and step_error_pct 13.2. The slip in bbpd's clock replica moves the
       decision to +6.70 ps (sampler bench), but its loop run stopped at 164 ns of the settling
       run with a time step too small in ptat's start-up sense device, so that case has no loop
       figure (pending ``review_dr8``).
   * - DR9
     - The kit's flip-flop clears in 0.2 to 0.5 ns, so a 100 to 200 ps reset pulse was
       impossible, and the spur budget assumed one.
     - Wastes margin
     - Reset pulse budget of 0.25 to 0.6 ns, pump mismatch within 2 %, and the spur recomputed
       at about -49 dBc.
     - Pump bench (``signoff sim ... pump``): reset pulse 0.30, 0.42 and 0.59 ns at fast, typical and
       slow and 0.575 ns at slow and cold, pump mismatch within 2 % at vcm +-0.1 V at every
       corner. Spur bench at every corner (figures in the README).
   * - DR10
     - The benches summed to 180 to 230 CPU minutes a landing, and a 30 ms step would make the
       whole transistor loop run two hours a corner.
     - Breaks the CI aim
     - Tighter bench budgets, the cost of one step measured on the first loop, and the two-run
       scheme of the specification where a corner would take longer than 30 minutes.
     - A whole CI run in a clean clone, timed, with each bench's wall time read from its run folder
       (README and the verification cost below). Benches still over the plan's own budgets are
       listed (pending ``loop_cpu``, ``spur_cpu``, ``model_cpu``, ``noise_cpu``).
   * - DR11
     - bb captured on the rising edge of clk_ref races the logic's clock tree, because the
       sampler's output moves 0.1 to 0.4 ns after that edge.
     - Breaks the loop at some corners
     - bb is captured on the falling edge of clk_ref, half a cycle after the sampler resolved.
     - tests/rtl.test checks the falling-edge capture. The flow's slack on the bb input waits
       for the flow (pending ``review_dr11``).
   * - DR12
     - At slow parameters the tracking rule's move to 2^-6 after 128 equal decisions overshoots by 0.3
       step, so the rule fires the other way in a limit cycle of about 1.6 ps rms, and a 5 MHz
       step ran about 400 equal decisions, so lol never rose.
     - Breaks the loop and the jitter row
     - The rule moves the gain to 2^-8 (overshoot 0.08 step). A 1 MHz step is tracked in about 330
       decisions and a 5 MHz step still reaches 512.
     - Logic bench (model) at Kvp 350 MHz/V, a 1.6 MHz step and 0.25 ps of jitter: 20 us of tracking
       gives a PFD error of 0.557 ps rms against a 0.650 ps budget and no lol, a 1 MHz step is
       tracked (longest run 280), a 5 MHz step raises lol after 1.68 us.
   * - DR13
     - Raising the fine step raised the integral zero, because the tracking gain is a share of a step:
       fc/6.4 at 1.25 MHz and fc/5.0 at 1.6 MHz, 1.1 to 1.5 dB of peaking with the path's
       latency.
     - Breaks a binding row
     - Tracking shift 12 by default, with 7 integer and 14 fractional bits in the accumulator.
     - tests/rtl.test (shift 12 out of reset, 4 LSB a decision). ``make review`` at typical: a 1.6 MHz
       step gives 6.07 MHz and 0 dB, and 0.23 dB with Kvp 350 MHz/V (model).
   * - DR14
     - A re-centre across a coarse carry 1.5 LSB wide jumps 21.6 steps against a BANDF of 14.5, the
       one repeated 2^-6 stage moves 2 steps, and the code settles 14 steps from mid-scale.
     - Breaks tracking over temperature
     - After a re-centre the 2^-4 and 2^-6 stages run again, and a re-centre that leaves the code
       further from mid-scale is undone.
     - Logic bench (model) with a carry 1.5 LSB wide planted at codes 7/8 and 119/120: BANDF 12 and 18
       re-centre across it and lock with the fine code 8.6 and 12.9 steps from mid-scale (BANDF
       18 with two re-centres and one undo). pll_sequence_tb.sv re-centres at codes 64, 2 and
       126. The osc bench's reach margin is in R1.
   * - DR15
     - At a 1.0 MHz step 64 cells reach 31.5 MHz, and a code 9.9 MHz off plus a 20 MHz drift leaves
       1.6 MHz.
     - Breaks tracking over temperature at fast
     - 80 fine cells of about 1.25 MHz, within +-20 % over the codes in use.
     - osc bench at every corner (CI sign-off run of bc1de25, schematic): step 1.11 to 1.33 MHz at
       typical, 1.03 to 1.52 MHz at slow and 1.01 to 1.21 MHz at fast over the codes in use, at
       the edges of the budget (pending ``fine_step_spread``), reach margin in R1.
   * - DR16
     - The logic bench's cases need about 95 us of model time at 2.5 to 5 CPU minutes per 10 us, 24 to
       48 CPU minutes as one script.
     - Breaks the CI aim
     - One job a case from preset codes, the band-search cases in Icarus with a behavioural clk_fb,
       and the full sweep around the model as a make target.
     - Logic bench: one ngspice at a time, the reference as a digital source, 64 ps steps for the
       cases with jitter (40 ps for the PFD error's rms, 20 ps without jitter), 7.25 million time
       points over 21 model cases, 276 s wall on one core (signoff sim of 8014543, model), and
       its time in the CI run of the README.
   * - DR17
     - The schedule alone fills 1.43 us, so two re-centres or the lowest reference frequency take lock
       to about 10.1 us.
     - Stretch row only
     - Lock budget restated at 9.9 us with one re-centre, and the stretch row printed with its figure.
     - Model bench lock_us from a cold start in auto mode at every corner (README).
   * - DR18
     - bbpd's decision point after a 1 lay 2.93, 3.96 and 2.20 ps above its point after a 0 at
       typical, slow and fast, because the slave's data pair coupled the old decision onto the
       master's outputs through its base-collector capacitance. With the loop's own noise at the
       sampler this makes a relay with hysteresis and a slow triangle that the model's ideal
       sampler could not show. The window flip-flop is a copy and had the same memory.
     - May break the jitter row
     - Two npn13G2 neutralising devices, each from a master output to the other slave output
       with its emitter held to its base through 2 k. The decision points already lay within
       +-5 ps, so the replica clock path was left as it was. The model's sampler takes a
       history parameter.
     - Sampler bench at every corner, rows sampler_offset and sampler_history of the project's
       configuration: history +0.15, +0.27 and +0.08 ps, offset -1.03, -2.99 and +0.13 ps (signoff
       sim of 39b8a3a and 53f4091, schematic; the README has the CI figures). ``make review-dr18``
       of 8d915f2 (model): with the history measured before the repair the output's rms rose by
       0.43, 0.62 and 0.24 ps over history 0, with a line of 0.60, 0.85 and 0.20 ps near 0.1 to
       0.2 MHz at typical, slow and fast; at the plan's 0.5 ps bound it rose by 0.01 to 0.02 ps.
       The component at fref on vctrl was not measured in the model. The spur bench at every
       corner after the repair gave -54.68, -53.11 and -51.78 dBc (signoff sim of 0329280 and
       53f4091, schematic).
   * - DR19
     - vco_core's tail mirror was not ratioed, so the tail followed ptat's current: 3.42 mA at ss,
       -40 C and 2.375 V (0.72 V of swing in use against 0.8 V) and 7.35 mA at ff, 125 C and
       2.625 V (1.37 V across an off coarse switch against 1.32 V). The followers' base-collector
       junctions went up to 0.91 V forward, and the osc bench read sg13_lv only against ground. The
       three corners pair slow with hot and fast with cold, so none showed it.
     - Breaks device limits and the swing at the crossings
     - The tail's reference is ptat's flat current tilted a little toward PTAT through a ratioed
       mirror, an amplitude clamp from a tank detector feeds the tail's degeneration, vbias sits
       at 0.6 vcc, and the followers take their bases from a capacitive tap. The osc bench checks
       forward Vbc of the pair, the followers, the detectors and the clamp, and every pair of
       sg13_lv terminals, and fails where a limit is crossed.
     - osc bench at every corner and at the three crossings (``make crossings``), every limit
       held: least swing in use 0.858 V at ss and -40 C, forward Vbc at most 0.220 V, sg13_lv
       terminal pairs at most 1.300 V (signoff sim of 0ce8019 and make crossings of d9b3b10,
       schematic; doc/crossings.rst). The tail still spreads from 4.10 to 7.13 mA over the
       crossings (pending ``vco_tail_spread``).
   * - DR20
     - Lock was declared again while a lol rule still held, so locked and lol flapped with the
       fine code on its clamp, and lock came with a sign run of 640 after a 5 MHz step. After a
       relock the search's first step could take the tracking window's count, and at one of 128
       phases the sequence ended in cal_fail. The re-centre's size, its undo and the rescue limit
       were not checked by any case.
     - Breaks the loop's status and its relock
     - Lock needs the code off its clamps and the run below 128, a window that ends as the next
       starts is dropped, a rescue waits for the clamp count to restart, and a clk_fb that stops
       within a window gives cause 1. The Icarus oscillator model decides bb from its phase.
     - Logic bench (signoff sim of 37e5ba6: failures 0): the Icarus cases dr20_* (relock at 130
       phases of the tracking window, one case for each rule, three re-centre cases with the
       frequency held across each re-centre and undo), and clean_lock in the model's two 5 MHz
       cases. Throwaway edits of a copy (half a BANDF move, no undo, a third re-centre, the old
       lock rule, a pending count kept) were each caught by at least one case.
   * - DR21
     - The noise budget halved the tail's slow noise as if it split between the sides, so the
       oscillator's term was 6 dB low. Its Leeson check had a 6 dB tolerance and only printed.
       The pump's noise was read at vctrl, not across the varactor, and the modulator's term
       assumed white quantisation at the preset's step.
     - Wastes margin, and a check that cannot fail
     - The tail term is taken whole, tested with a source on one side. Leeson's check compares
       the whole term with an estimate from the simulated tank and stops the budget beyond
       1.5 dB. The pump's noise is read across the varactor, and the modulator's lines are
       summed at the worst fraction and the largest fine step in use.
     - Noise budget tests (tclsh tests/all.tcl and model/noise_budget_test.py), and the model
       bench's jitter at every corner (README). Model bench runs of 6a9750c (model): Leeson's
       check +0.17, +0.64 and +0.06 dB, jitter 0.555, 0.647 and 0.481 ps on the oscillator before
       DR19's repair.
   * - DR22
     - The transfer runs' tones of 1 to 2 ps swamped the 0.16 ps of injected jitter and weakened
       the bang-bang gain, so peaking read 0.02 dB where the linear loop gives 0.54 dB.
     - Misreads a binding row
     - A noise run sizes the tones, which put half the loop's own error on the sampler in the set
       that reads the peak. The linear loop takes its bang-bang gain from the whole error at the
       sampler, and peaking_db is the worse of the bench's and the linear loop's figure.
     - Model bench at every corner (README, with both parts in the bench's log). ``make
       review-dr2`` of b528bd0 at typical (model): with Kvp 350 MHz/V and a 1.6 MHz step the
       bench reads 0.33 dB and the linear loop 0.29 dB from the whole error. The finding's
       1.09 dB is the linear loop at the injected jitter alone, which the bench does not print.
   * - DR23
     - The benches' figures leaned on fits and convenient points. model_agreement compared a
       transistor run that held its codes with a model whose integral path moved them, from no
       baseline (11.9 % printed at fast, 19.75 % from each run's own value at the step). The lock
       row was one AND of two runs. spur took Kvp at coarse 64, outside the codes in use at slow,
       and read a ripple that had not settled (-51.9 dBc became about -48.9). osc printed fmin
       and fmax from its additive fit and never simulated the worst-overlap pair. power held its
       codes and start time as literals and never checked the PFD error it ran at.
     - Could pass a wrong design
     - The model's step run holds the transistor run's codes, runs on its reference edges and
       carries the tank's drift, each run is taken from its own level before the step, and the
       end slopes are compared too. Each run's part of the lock is printed and held as a row of
       the project's configuration. spur takes Kvp at the top code in use and reads a settled
       ripple in two windows. osc prints its simulated ends, runs the worst-overlap pair and the
       major carries and checks every run against a fit with a coarse-by-fine term. power takes
       its codes from the corner's fit and fails unless the loop is at rest.
     - Loop bench at every corner (CI sign-off run of 28086db, schematic against the model): locked
       with each part met, agreement 11.45, 7.09 and 20.31 % at typical, slow and fast, the last
       over the specification's 20 % and listed (pending ``truquad:spec:model_agreement``, with
       its cause and both attempts). osc, spur and power benches at their corners in the same
       run (figures in the README). In the CI sign-off run of cb54d96, with the clamped oscillator
       core and the neutralised sampler, the agreement is 12.71, 7.33 and 17.90 %, met at every
       corner with no change to the model's filter.
   * - R1
     - The band search may leave 26 MHz and the fine bank reaches 32 MHz, so a part that
       locks cold keeps only about 6 MHz for drift. Nothing re-centres the fine code as the
       die warms, and the accumulator ends on its clamp.
     - Breaks the loop over temperature
     - The fine reach must cover the search residual plus the drift at fixed codes over
       temperature and supply. The first loop measured a drift of 16.8 MHz at typical against
       27.7 MHz of reach, so the plan raised the step, grew the bank to 80 cells and added the
       re-centre (DR14, DR15).
     - The fine bank now has 80 cells of about 1.25 MHz, the sequencer re-centres, and vvar's replica
       runs on a CTAT current so that it cancels most of the oscillator's drift. The osc bench
       measures the drift at fixed codes over -40, 27 and 125 C (6.9, 4.3 and 16.9 MHz) and
       over supply (1.6, 1.5 and 1.7 MHz) and the reach margin (53.1, 49.4 and 26.3 % against
       20 %) at typical, slow and fast (CI sign-off run of bc1de25, schematic). At fast
       the frequency peaks near 27 C, which sets the smallest margin.
   * - R2
     - Started from a 26-step residual, the schedule's travel (16 + 4 + 1 + 0.25 steps) leaves
       about 5 steps for the tracking gain, a run of thousands of decisions, so lol fires.
     - Breaks the loop
     - Gains 2^-2, 2^-4 and 2^-6 are held for 32 clk_ctrl cycles each, which gives about 42
       steps of travel.
     - The gain schedule holds 2^-2, 2^-4 and 2^-6 for 32 clk_ctrl cycles each (pll_sequence_tb.sv).
       Logic bench case r2_residual26 (model) plants a 26-step residual at a 1.0 MHz step with
       BANDF 18: one re-centre, the tracking gain 2.46 us and lock 3.29 us after pfd_en.
   * - R3
     - The transistor loop runs about 500 ns at the tracking gain, so the integral path moves
       less than 0.1 step. A swapped sampler output, or a large sampler skew, still locks.
     - Hides a reversed integral path
     - The loop bench fails with an error when bb reads 1 while the feedback edge is more
       than 20 ps late, in both of its runs, and reports the range of PFD error over which bb
       read 0 and 1. The spur bench sweeps the skew at every corner.
     - Loop bench polarity check in both runs, and the spur bench sweeps the sampler skew over +-10 ps
       at every corner. ``make review-r3`` runs the model's phase transfer with the sampler skewed
       by -10 and +10 ps against the PFD: 4.79 and 4.66 MHz of bandwidth with 0.02 and 0 dB of
       peaking at typical (model, commit f164f83), against 4.74 MHz and 0 dB without skew in the
       CI sign-off run of bc1de25.
   * - R4
     - A 1 MHz supply step in lock leaves about 4 ps of PFD offset, far above the sampler's
       jitter, so every decision has one sign for about 1,500 decisions and lol fires while
       the output is good.
     - False loss of lock
     - After 128 equal decisions the gain moves to 2^-8 until the sign changes (see DR12).
     - Logic bench (model) at the plan's slow parameters: a 1 MHz frequency step is tracked without
       lol (longest run 280) and a 5 MHz step raises lol after 1.68 us.

Oscillator clamp
----------------

The amplitude clamp, the flat tail and the tapped followers of DR19 change vco_core's
structure, so the change was reviewed by arithmetic against the specification and the plan
alone after it was built (the review came late, not before the change as it should have). It
gave the cases below. Where a run of the CI sign-off run of cb54d96 answers a case, it is
named. The others wait in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 43

   * - ID
     - Failing case
     - Severity
     - Test or run
   * - R5
     - Reach over drift at fast: with the supply drift up to 12.6 MHz and the old 16.8 MHz over
       temperature, the fine reach left could fall under 20 %.
     - High
     - osc bench at every corner: the drift over temperature at fixed codes is now 0.8, 6.1 and
       0.4 MHz and over supply 6.0, 2.7 and 12.6 MHz, and reach_margin holds at 57.7, 53.6 and
       38.4 % (schematic).
   * - R6
     - Supply pushing of about 50 MHz/V at fast means a vcc step of 30 to 46 mV in lock moves the
       tank by 1.5 fine steps and raises lol, where the plan's lol rules assumed about 1 MHz for a
       supply step.
     - High
     - Not run (pending ``review_r6``, beside ``osc_supply_pushing``).
   * - R7
     - The pair's forward Vbc grows about 0.04 V for each 10 % more tank resistance, so a code in
       use with 20 % more than the one measured would reach 0.3 V at ff, 125 C and 2.375 V.
     - Medium to high
     - osc bench at the crossings (``make crossings``, schematic): 0.220 V at most over the runs
       the bench makes (the range's ends, the worst-overlap pair, the carries and the codes in
       use at each end), not over every coarse code.
   * - R8
     - Start-up overshoot before the clamp acts, and the clamp's enable switch open while the tail
       runs.
     - Medium
     - The switch and the tail's pull-down both follow vco_en. The start-up transient at ff,
       125 C and 2.375 V is not run (pending ``review_r8``).
   * - R9, R10
     - At ss, -40 C and 2.375 V the tail's Vce at rest falls to 0.26 to 0.31 V, and vco_buffer's
       CML tail to 0.23 to 0.36 V against the plan's 0.25 V.
     - Medium
     - The headroom deck has not been rerun (pending ``crossing_runs`` and ``review_r9_r10``).
   * - R11
     - The tap halves the clock into D1, so each mV of offset costs about 79 fs of duty.
     - Medium
     - The schematic divider misses the specification's 2° of quadrature under the kit's
       mismatch at typical and slow (hand runs, not a bench of the project). The iq bench comes
       with the drawn divider (pending quadrature, duty_low and duty_high).
   * - R12
     - The clamp's threshold sits 0.17 V above the least swing in use at slow, and its
       temperature coefficient is not known.
     - Medium
     - osc bench: least swing in use 0.83 V at slow and 0.86 V at ss and -40 C (schematic). The
       clamp's onset over temperature and supply is not swept (pending ``review_r12``).
   * - R13, R14
     - The peak node's ripple puts a 2f0 component into the tail, and the detector and clamp add
       amplitude noise through AM-to-PM that the ISF budget does not carry.
     - Low to medium
     - Not run (pending ``review_r13_r14``).
   * - R15, R16
     - Pair current an emitter at the raised tail, and the detector followers' forward Vbc.
     - Low to medium
     - osc bench: the pair's current an emitter and the forward Vbc of the detectors and the
       clamp are among its limits at every corner and crossing, every one held (schematic).
   * - R17, R18, R19, R20
     - Loop gain margin at slow, Kvp against the plan's range, the tuning range and fine step,
       and power.
     - Low
     - osc bench: loop gain 4.93, 3.15 and 7.15. spur bench: Kvp 551, 527 and 589 MHz/V. osc
       bench: fmin, fmax and the fine step (README). power bench: 82.1 mW at typical
       (schematic).

Verification cost
-----------------

The CI run of dd52428 took 64.5 minutes and 387 CPU minutes on 8 cores, before the drawn
divider's mismatch runs, the flow and the faults. signoff runs the benches side by side, about
one a core, and the benches started their own ngspice jobs on top of that, so 30 to 35
processes shared the 8 cores and the loop bench's corners, which start last, ran slowly. The
budget is now 45 minutes of wall time and 240 CPU minutes for the whole .ci/run, and under
signoff every bench runs one ngspice at a time (make targets may run more). Each bench was
measured first and cut where its time went:

.. list-table::
   :header-rows: 1
   :widths: 15 50 35

   * - Bench
     - Where the time went
     - Cut
   * - loop
     - The locked transistor pass's operating point from 1686 nodesets (330 s), the transistor run
       at 66 ms a point, the settling run's tail after the lock window, and a model step run that
       co-simulated the logic (60 s).
     - The locked pass starts at its free pass's codes, KLU first, the settling run ends after its
       last edge, and the model's step run holds the codes without the logic.
   * - model
     - Newton's limit of 1000 in every deck, paid before gmin stepping found each operating point
       (the chain deck 281 s), and the fine bank driven through 80 bridges.
     - itl1 of 100 where gmin stepping finds the point, the fine code as a count, shorter fits.
   * - osc
     - Time points at 0.5 ps and the same Newton limit.
     - 1 ps where the figure is a difference or has margin over the step's error (measured),
       0.5 ps kept for the drift.
   * - spur
     - Operating points from 470 nodesets (43 of 48 s a run) and 5 ps steps.
     - No nodesets, 10 ps steps with breakpoints about each edge.
   * - power
     - 20 ns of the whole top at 2 ps, with the window 10 ns in.
     - A short free pass to clk_fb's edge and one reference cycle in lock.
   * - logic
     - The reference PWL's six breakpoints a cycle, and 8 cases side by side.
     - A digital reference, 64 ps steps with jitter, one case at a time.

The whole .ci/run of a clean clone of 28086db took 29.1 minutes of wall time and 116 CPU
minutes, with the spec check's longest corner (the loop bench at fast) 22.7 minutes. After the
design repairs of DR18 to DR22 the whole .ci/run of cb54d96 took 53.6 minutes and 206 CPU
minutes, over the 45 minutes of wall time. The sampler bench had joined the run, the osc bench
had grown to about 7.5 to 8 minutes a corner, and the loop bench's two transistor runs cost 1.5
to 2 times as much. After the cuts that followed (the settling run's phase oscillator, 50 ps
step and trtol 3, the transistor run's operating point at fast, the osc bench's drift runs at
1 ps with no follow-up pair session, and the noise budget's CML stages each in its own run),
the whole .ci/run of a clean clone of 506241d took 20.6 minutes and 95 CPU minutes. The README
gives each bench's time from that run.

Phase window for lol
--------------------

None of the plan's three lol rules sees the 1 ns reference step of DR4, so a change was
proposed: a second CML flip-flop like bbpd samples D5's master latch on the reference edge.
That output sits a quarter of a clk_fb period from clk_fb's edge, so in lock it reads one
level, and it reads the other only when the reference is more than about 0.8 ns from the
feedback edge. A reviewer with only the specification and the plan worked cases through it.
The first reading after a 1 ns step of either sign falls outside the window at every fc,
corner and reference frequency, jitter, supply pushing, the 5 MHz step and the acquisition
limit cycles stay far inside it, and capture beside bb meets timing at 320.3 MHz. No rule
from the PFD's pulses or the sampler alone serves. The review asked for five amendments
before the change was built, and the window was then built with all five (the register map
gives the PHASE register and the CTRL bits).

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Failing case
     - Severity
     - Amendment
   * - lol held for one clk_ctrl cycle is missed by a slower reader of STATUS.
     - Breaks a row
     - lol is sticky, with its own cause bit, until a register write or a restart.
   * - Sampling the window once a clk_ctrl cycle misses a two-reading excursion at fc 6.5 MHz
       with a probability of 1/2 to 3/4.
     - Breaks a row
     - The four readings of a clk_ctrl cycle are packed as bb's are and ORed.
   * - A window stuck at the wrong level, or with its sense reversed, raises lol after every
       lock, and with relock on lol the loop restarts every 10 us.
     - Breaks the loop
     - The rule is armed only when the window read its lock level through the lock
       qualification, and otherwise a STATUS cause is set.
   * - A window stuck at the lock level is silently dead.
     - Breaks a row
     - During the band search the phase walks through every value, so the window must read both
       levels there, or STATUS flags it.
   * - A relock on a window event costs a cold start of about 10 us for an error that the
       proportional path removes in 0.16 to 0.28 us.
     - False loss of lock
     - A window-caused lol does not restart the sequence unless CTRL asks for it separately.

As built, the window flip-flop is a second bbpd on D5's master latch, clocked by ref_rx's
output beside bbpd, with its own cml2cmos, and win reads high in lock. Its clock replica slowed
the reference edge on rp and rn from 8.44 to 12.68 ps, so ref_rx's tail went from 400 to 600 uA
with loads of 667 ohm for the same swing, which brings the edge back to 8.07 ps. The window
bench (``make window``, schematic, the version merged as b38bb56) puts the window's edges at
-0.798 and +0.800 ns from clk_fb's rising edge at typical and slow, and at -0.800 and +0.797 ns
at fast. A 1 ns step therefore lands 0.2 ns outside, and 0.2 ns of phase error stays 0.6 ns
inside. pll_ctrl takes win on the falling edge of clk_ref and packs four readings a clk_ctrl
cycle as it does bb's. The rule arms at the first lock only if the band search saw both levels
and every reading of the 64-cycle qualification was high. After a window event, lock is
qualified again while the proportional path may still be pulling the phase in, so the rule arms
again only after 64 clean cycles in a row, and a fault is flagged only if win still reads low
when lock is declared. The window's lol and its cause bit in PHASE stay set until CTRL clears
them or the sequencer goes idle, and a window event restarts the search only when CTRL asks for
it. The logic bench plants the window stuck low, stuck high and reversed in the model. Each run
ends locked with the rule disarmed, no lol and no restart, with the lock fault (stuck low,
reversed) or the search fault (stuck low, stuck high) flagged.
