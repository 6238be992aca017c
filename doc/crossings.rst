Crossing runs
=============

The corners of the sign-off pair slow process with heat and fast process with cold. The
specification's ranges also allow the crossings: ss at -40 C and 2.375 V, where Vbe is
highest and the tail current lowest, and ff at 125 C at 2.375 V and at 2.625 V, where the
tail current and the tank swing are largest. Each block's shortest bench is run once at each
crossing, outside CI, with ``make crossings``. The target runs the benches one after another
and keeps every log in ``build/crossings``.

Oscillator
----------

The osc bench runs the oscillator with its banks, varactor, coil, ptat and vco_buffer at the
crossing's own process, temperature and supplies, and holds every run to the device limits
(forward Vbc of the pair, the followers, the detectors and the clamp, sg13_lv between every
pair of terminals and against ground, reverse Vbe, Vce and the pair's current an emitter),
besides the swing of at least 0.8 V peak differential at the codes in use and the loop gain
of at least 3.

The tail mirror takes ptat's flat current with a small PTAT tilt, so the tail no longer
follows ptat's current from cold to hot. What is left is the process spread of rppd and of
the npn13G2, which puts the tail at ff 1.3 to 1.5 times its value at ss. An amplitude clamp
in vco_core takes the excess from the pair above about 1 V peak differential, so the large
swings at ff and at the low coarse codes stay clear of the pair's base-collector limit. The
followers of vco_buffer take their bases from a capacitive tap 0.15 V below vcc.

All figures are from the schematic, ``signoff sim signoff/truquad.toml osc`` with the
crossing's ``--at`` settings, on commit 0ce8019. The tail current is the mirror's output at
the operating point, before the clamp takes its share. The worst device figure is the one
closest to its limit.

.. list-table::
   :header-rows: 1
   :widths: 22 12 22 44

   * - Crossing
     - Tail (mA)
     - Swing in use, least and largest of all runs (V)
     - Worst device figure
   * - ss, -40 C, 2.375 V
     - 4.10
     - 0.858 at coarse 43, fine 63; 1.059 at coarse 0
     - 1.291 V between drain and gate of coarse switch xs5 (limit 1.32 V), in the drift run at
       2.625 V. The pair's base-collector junction reaches 0.052 V forward and the followers'
       0.153 V.
   * - ff, 125 C, 2.375 V
     - 6.99
     - 1.042 at coarse 90, fine 75; 1.221 at coarse 0
     - 0.220 V forward on the pair's base-collector junction at coarse 0 (limit 0.3 V), and
       1.300 V between drain and gate of xs6 in the drift run at -40 C.
   * - ff, 125 C, 2.625 V
     - 7.13
     - 0.977 at coarse 90, fine 72; 1.145 at coarse 0
     - 1.296 V between drain and gate of xs5 at coarse 127, fine 80. The pair reaches 0.085 V
       forward and the followers 0.146 V.

Every other limit holds with more room. The loop gain at coarse 127, fine 80 is 4.12 at ss
and -40 C and 5.64 and 5.71 at ff and 125 C. Note that the switch figures near 1.3 V are the
gate at vdd (1.26 V in these runs) against a drain that dips 30 to 40 mV below
ground, so they follow vdd and the bank's bias and not the tail.

The same bench passes at the three corners on the same commit: least swing in use 0.926,
0.831 and 0.931 V, forward Vbc 0.141, 0.110 and 0.150 V and loop gain 4.93, 3.15 and 7.15 at
typ, slow and fast.
