Blocks and their interfaces
===========================

Every analog block of truquad-clock is one SPICE subcircuit in its own file under
``circuits/``. Parents (the oscillator and the whole PLL) are plain netlists that
``.include`` their leaves. The tables below fix the port order of every subcircuit, so
that the benches and the parents can be written against them.

Supplies and levels
-------------------

======  =========  ==========================================================
Net     Level      Used by
======  =========  ==========================================================
vcc     2.5 V      HBT oscillator, CML blocks, ptat
vdd     1.2 V      CMOS blocks, bank drivers, logic
gnd     0 V        common ground and substrate
======  =========  ==========================================================

Both supplies are ``{vcc}`` and ``{vdd}`` parameters in every bench, because the corners
move them.

A CML output swings between vcc and about vcc - 0.4 V on each side (at least 300 mV
peak-to-peak single-ended, common mode about vcc - 0.2 V). Every CML input accepts that
level, and a block whose stacked pair needs a lower level carries its own emitter
followers.

Bias currents
-------------

ptat sources one bias current into each CML block through a port named ``ib``. The
current is 100 uA at typical and proportional to absolute temperature. The receiving block
terminates it in its own diode-connected npn13G2 (with whatever emitter resistor it
chooses) and mirrors it into its tails, so each block owns its ratios. The node sits
between 0.8 and 1.3 V. ptat also sinks a temperature-flat current from the pump's
reference diode (``icp``), and gives two reference voltages.

======  ==========================================================================
Net     Meaning
======  ==========================================================================
ib_*    100 uA PTAT into a block's mirror. ib_rx and ib_ck are always on, the
        others follow bias_en
icp     temperature-flat current set by a flat voltage across an rppd resistor,
        sunk from the pump's diode-connected sg13_lv_pmos (50 uA at typical)
vcm     0.6 V, rest level of vctrl and far end of the pump resistor
vvar    varactor gate bias, vcm plus the gate-source voltage of a diode-connected
        sg13_hv_nmos replica on a CTAT current over a 6 kOhm rppd resistor (about
        1.35 V at typical), falling as the chip warms
======  ==========================================================================

Subcircuits
-----------

=============  ==================================================================  ==========
Subcircuit     Ports, in order                                                     Supply
=============  ==================================================================  ==========
coil           p n ct                                                              model
vco_core       tp tn ib vco_en vcc vdd gnd                                         2.5 V
bank_coarse    tp tn c0 c1 c2 c3 c4 c5 c6 vdd gnd                                  tank, 1.2 V
bank_fine      tp tn f0 ... f79 vdd gnd                                            tank, 1.2 V
varactor       tp tn vctrl vvar gnd                                                tank
oscillator     tp tn c0 ... c6 f0 ... f79 vctrl vvar ib vco_en vcc vdd gnd         parent
vco_buffer     tp tn op on ib vcc gnd                                              2.5 V
div2_iq        ckp ckn ip in qp qn d2p d2n ib vcc gnd                              2.5 V
div2           ckp ckn op on mp mn ib vcc gnd (parameter nx, tail scale)           2.5 V
ref_rx         refp refn op on ib vcc gnd                                          2.5 V
bbpd           dp dn ckp ckn qp qn ib vcc gnd                                      2.5 V
cml2cmos       inp inn out ib vcc vdd gnd                                          2.5 V to 1.2 V
pfd            ref fb en up dn vdd gnd                                             1.2 V
cp             up dn vctrl vcm icp vdd gnd                                         1.2 V
ptat           bias_en ib_rx ib_ck ib_fb ib_bb ib_bbc ib_vco ib_buf ib_d1 ib_d2    2.5 V, 1.2 V
               ib_d3 ib_d4 ib_d5 ib_win ib_winc icp vcm vvar vcc vdd gnd
pll            refp refn ip in qp qn clk_ref clk_fb bb win pfd_en bias_en vco_en   parent
               c0 ... c6 f0 ... f79 vcc vdd gnd
=============  ==================================================================  ==========

Code inputs (c0 to c6, f0 to f79, vco_en, en) are 1.2 V CMOS levels from the logic. A set
bank bit switches its capacitor in and lowers the frequency. bb is 1 when the divided
clock was already high at the reference edge, so the oscillator is fast. win is 1 while
the reference edge falls within about 0.8 ns of clk_fb's rising edge, as it does in lock.
vctrl rises for UP pulses and the frequency rises with it.

div2's mp and mn are the outputs of its master latch. Only D5's pair is used, by the window
flip-flop, and D2 to D4 leave theirs on nets of their own.

The tank nets tp and tn sit at vcc through the coil's centre tap. Everything that hangs on
the tank (banks, varactor, buffer input) is AC-coupled or sized for that level.

bbpd
----

bbpd is a CML master-slave flip-flop. Its data input is the divided clock (fbp, fbn from
D5) and its clock is the received reference (rp, rn from ref_rx). The master tracks while
the reference is low and holds from its rising edge, and the slave passes the held bit to
qp and qn, which the bb converter turns into a CMOS level for the logic. Every tail is a 3x
mirror of the block's 100 uA bias.

The decision point must sit on the PFD's zero within +-5 ps at every corner. The feedback
reaches the master's output through its 1.33 kOhm loads, which is some 30 ps of RC, and
that RC grows at slow with rppd and the npn13G2 capacitances. When the clock reached the
master through followers and a fixed 1 kOhm trim, the sampler decided early, and more so
at slow. The reference now passes through a copy of the master latch held transparent,
with the same tail and pair, a dummy of the idle regenerative pair and 1 kOhm loads. The
copy's delay follows the master's over process, supply and temperature, and its smaller
load puts the decision near zero. One follower a side then drops the clock by a Vbe for the
stacked clock pairs.

The sampler bench (``make sampler``) gives the decision point as the PFD error, positive
for a late feedback edge, at which bb turns from 1 to 0. D5 makes the feedback in that
deck, because its output edges move with the corner as the reference's do.

=======  ===================================  ==================================
Corner   Decision point, fixed trim (ps)      Decision point, replica clock (ps)
=======  ===================================  ==================================
typ      -4.02                                +0.92
slow     -8.93                                -1.21
fast     not run with D5                      +0.48
=======  ===================================  ==================================

Both columns are from ``signoff sim signoff/truquad.toml sampler --corner C`` with D5 in
the deck (schematic), resolved to 2 ps. The fast corner was not run with the fixed trim and
D5. An earlier version of the bench drove the feedback from an ideal source through
1.2 kOhm and gave -2.29 ps at typical and -10.03 ps at slow with the fixed trim.

Taken at its own inputs, bbpd with the copy decides at +2.50, +2.49 and +1.08 ps of skew
at typical, slow and fast, so what is left of the spread comes from the converters below.

Both columns were taken before the window flip-flop was added. With it in the deck, and
ref_rx at 600 uA, the sampler bench stops at typical (schematic). Its 8 ps sweep puts the
point between -7.86 and +0.06 ps, and its 2 ps sweep around -3.9 ps then reads 1 at every
skew up to +1.98 ps. bbpd tends to repeat its last decision, and the sweep does not allow
for that. We ran the sampler deck at typical by hand, from the bench's own run folders, with
each probe edge after a reference edge 20 ps late (bb reads 1) or 20 ps early (bb reads 0),
in 1 ps steps of PFD error (schematic). The first row is the deck of commit 219cc23.

=================================  ======================  ======================
Deck                               Point after a 0 (ps)    Point after a 1 (ps)
=================================  ======================  ======================
without the window flip-flop       +0.02 to +1.03          +3.06 to +4.06
with the window flip-flop          -0.95 to +0.07          +2.09 to +3.10
=================================  ======================  ======================

The window flip-flop moves the point by about 1 ps toward an early feedback and leaves the
band of 2 to 3 ps between the two readings as it was. Every reading stays within +-5 ps at
typical. The sampler bench gives -2.83 ps at slow, resolved to 2.06 ps, and +2.57 ps at fast,
resolved to 1.91 ps, against -1.21 and +0.48 ps before.

Window flip-flop
----------------

The window flip-flop gives the logic its phase window for loss of lock. It is a second
instance of bbpd (xwin) with its own cml2cmos (xcwin), clocked by the same rp and rn as bbpd,
and its data is D5's master latch (mp, mn). That latch takes the level which D5's output will
take half a D5 input period later, so it leads fbp by a quarter of a feedback period, 0.8 ns
at 312.5 MHz. It is high from 0.8 ns before fbp's rising edge to 0.8 ns after it. Sampled on
the reference edge, win therefore reads 1 while the reference edge lies within about 0.8 ns of
clk_fb's rising edge, as in lock, and 0 once the reference is further off. A 1 ns reference
step must land outside the window at every corner, and 0.2 ns of phase error must stay inside.
Both cells take bias outputs of their own from ptat (ib_win and ib_winc), sized like ib_bb and
ib_bbc.

The second clock replica on rp and rn slowed the reference edge there from 8.44 to 12.68 ps
(-100 to +100 mV, free pass of the sampler bench at typical, schematic). ref_rx now runs a
600 uA tail into 667 ohm loads, which keeps the 0.4 V swing and brings the edge back to
8.07 ps in the same pass. With the window flip-flop, its converter and the larger tail, the
power bench gives 78.85 mW at typical (schematic), against 73.7 mW in the CI sign-off run of
bc1de25.

The window bench (``make window``, or ``tclsh bench/pll.tcl window``) runs the sampler
bench's deck, in which the window flip-flop and its converter hang on rp, rn and D5's master
as in the analog top. A free pass lines the reference up with clk_fb at the PFD. The reference
edge is then placed from -1.5 to +1.5 ns around clk_fb's rising edge in 0.25 ns steps, and
twice more around each edge of the window in 40 ps and 10 ps steps, and win is read as the
logic reads bb, half a reference period after the edge. An edge is the offset of clk_ref's
rising edge from clk_fb's at which win changes level, negative for an early reference.

=======  ================  ===============  ===========  ================  ================
Corner   Early edge (ns)   Late edge (ns)   win in lock  Margin to a 1 ns  Margin beyond
                                                         step (ns)         0.2 ns (ns)
=======  ================  ===============  ===========  ================  ================
typ      -0.798            +0.800           1            0.200             0.598
slow     -0.798            +0.800           1            0.200             0.598
fast     -0.800            +0.797           1            0.200             0.597
=======  ================  ===============  ===========  ================  ================

The figures are from ``signoff sim signoff/truquad.toml window --corner C`` (schematic),
with each edge resolved to 10 ps. The margins are the smaller of the two sides. The typical
run was made while each run still ended 0.6 of a period after its last reference edge rather
than 0.75, which cost slow its last reading. At typical every reading fell inside the shorter
runs. The width is half of D5's input period, which the bench drives from a fixed source, so
the corners move the edges by a few ps only.

cml2cmos
--------

Four instances turn CML into 1.2 V CMOS: clk_ref from the reference, clk_fb from D5, bb from
the sampler and win from the window flip-flop. Each has input followers, an npn limiter (150
uA into 4 kOhm loads, so 0.6 V of swing), a follower into a 6 k over 11 k rppd divider with
ratio-matched cap_cmim, an NMOS comparator with a PMOS mirror load, and two inverters. The
limiter switches fully on the smallest CML input, so the delay does not follow the input
amplitude. The clk_ref and clk_fb instances must match in delay within 5 ps, because any
difference moves the PFD's zero against the sampler.

The two converters see different edges. The reference comes from ref_rx's 667 ohm loads
and the feedback from D5's latch, which is about three times slower through the middle of
its swing. The delays below are from the free pass of the same sampler bench runs
(schematic), measured from the differential zero crossing at the input to vdd/2 at the
output. The typical row was taken from that run's waveforms with the bench's own
measurement after its pairing of edges was mended (see design failures).

=======  ==============  =============  ======================  ============================
Corner   clk_ref (ps)    clk_fb (ps)    clk_fb less clk_ref     Input edges, -100 to +100
                                        (ps)                    mV, reference and feedback
                                                                (ps)
=======  ==============  =============  ======================  ============================
typ      247.56          245.98         -1.58                   8.44 and 22.73
slow     347.43          343.74         -3.70                   8.15 and 20.32
fast     187.72          187.13         -0.59                   9.03 and 20.81
=======  ==============  =============  ======================  ============================

With the window flip-flop in the deck and ref_rx at 600 uA, the free pass at typical gives
247.50 ps (clk_ref) and 245.76 ps (clk_fb), -1.74 ps between them, and input edges of 8.07
and 23.23 ps (sampler bench, schematic). At slow the same pass gives 347.23 and 343.40 ps,
-3.83 ps between them, and input edges of 7.75 and 22.94 ps. At fast it gives 187.71 and
187.00 ps, -0.71 ps between them, and input edges of 8.64 and 21.37 ps.

Drawing rules for the schematics
--------------------------------

Wire loads. With no layout yet, every net inside a block carries 0.5 fF to gnd for each
device terminal on it, as a capacitor ``cw_<net>`` beside the net's devices. Port nets count
the terminals inside the block. Supply and ground nets carry none. Each net between two
blocks gets 5 fF more in the parent netlist for the routing between blocks.

Junction areas. Every MOS carries ``as``, ``ad``, ``ps`` and ``pd``. For one finger we use
a diffusion length of 0.34 um, so ``as = ad = w * 0.34u`` and ``ps = pd = 2 * (w + 0.34u)``.
With several fingers the inner diffusions are shared and counted once.

Device limits hold at every corner. No npn13G2 sees a reverse Vbe beyond 0.9 V, a peak Vce
beyond 2.4 V with a low-impedance base drive, or more than 3.5 mA per 0.07 by 0.9 um
emitter. sg13_lv terminals stay within -0.3 to 1.32 V. A junction forward-biased by less
than 0.3 V carries no current that matters, so a switch node that dips a few tens of mV below
ground under the tank swing is within the rule. Every CML stack leaves at least 0.25 V across
its tail at 2.375 V.

Kit devices only: npn13G2, sg13_lv_nmos/pmos, sg13_hv_nmos/pmos, rppd, rhigh, rsil,
cap_cmim and the sg13g2 standard cells. The coil is a model (a pi network of ideal L, R
and C), because the kit has no inductor model. No ``m=`` on a subcircuit of our own: the
instance is repeated.
