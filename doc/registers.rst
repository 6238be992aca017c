pll_ctrl registers and sequencer
================================

pll_ctrl runs from clk_ref and divides it by four to make clk_ctrl (78.125 MHz at the nominal
reference), which clocks the registers, the sequencer, the frequency count and the integral
path. The register port is APB-style on clk_ctrl, 16 bits wide with 6 address bits, and pready
stays low until the internal reset has been released. The internal reset is released 16
clk_ref edges after rst_n rises. bias_en rises on the first clk_ctrl cycle after that and vco_en
two cycles later, whatever CTRL holds.

Two modes share the integral path. In auto mode (CTRL enable and auto set) the sequencer owns
the coarse code, pfd_en and the integral gain, and brings the loop from power-up to lock by
itself. In manual mode (auto clear) COARSE sets the coarse code, CTRL bit 3 sets pfd_en, and the
integral path runs at the tracking shift while CTRL enable is set. The loop bench uses manual
mode. It writes COARSE = 0x8000 plus the code, FINE = code × 256 and then CTRL = 0x9.

Register map
------------

Unmapped addresses read as 0 and ignore writes. STATUS, CODES, COUNT and PHASE are read-only.

.. list-table::
   :header-rows: 1
   :widths: 8 10 10 6 10 8 48

   * - Address
     - Register
     - Field
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x00
     - CTRL
     - enable
     - 0
     - 0
     - RW
     - Runs the sequencer in auto mode and the integral path in manual mode
   * -
     -
     - auto
     - 1
     - 0
     - RW
     - Auto mode. Clearing enable or auto returns the sequencer to IDLE and clears locked, lol, cal_fail and PHASE
   * -
     -
     - relock
     - 2
     - 0
     - RW
     - Restart the search from the top when the clamp, count or sign-run rule raises lol
   * -
     -
     - pfd_en
     - 3
     - 0
     - RW
     - pfd_en in manual mode, applied on the falling edge of clk_ref
   * -
     -
     - window relock
     - 4
     - 0
     - RW
     - Restart the search from the top when the phase window raises lol
   * -
     -
     - window clear
     - 5
     - 0
     - W
     - Writing 1 clears the window's lol and its cause bit in PHASE. Not stored, reads as 0
   * - 0x01
     - COARSE
     - override
     - 15
     - 0
     - RW
     - In auto mode, the code below replaces the sequencer's. Manual mode always uses it
   * -
     -
     - code
     - 6:0
     - 64
     - RW
     - Coarse code, 0 is the highest band
   * - 0x02
     - FINE
     - hold
     - 15
     - 0
     - RW
     - Freezes the accumulator in either mode
   * -
     -
     - code
     - 14:0
     - 0x2800 (40.0)
     - RW
     - Integer code in bits 14:8 and fraction in 1/256 step below. A write loads the accumulator, which clamps at 0.5 and 79.5
   * - 0x03
     - GAIN
     - hold
     - 15
     - 0
     - RW
     - Holds the integral path at the start shift in either mode
   * -
     -
     - start
     - 7:4
     - 2
     - RW
     - Shift of the first gain stage. The schedule uses start, start + 2, start + 4 and start + 6
   * -
     -
     - tracking
     - 3:0
     - 12
     - RW
     - Tracking shift, 2^-shift of a fine step per decision
   * - 0x04
     - WINDOW
     - correction
     - 11:8
     - 9
     - RW
     - Correction and lock window, 2^n reference cycles. Writes are held to 5 to 11
   * -
     -
     - search
     - 3:0
     - 7
     - RW
     - Search window, 2^n reference cycles. Writes are held to 5 to 11
   * - 0x05
     - BAND
     - BANDF
     - 15:7
     - 232 (14.5)
     - RW
     - Nominal band step in fine steps, 5 integer and 4 fractional bits
   * -
     -
     - counts
     - 6:0
     - 15 (0.9375)
     - RW
     - Nominal band step in counts of the correction window, 3 integer and 4 fractional bits
   * - 0x06
     - ICP
     - scale
     - 2:0
     - 4
     - RW
     - Pump current scale. Not connected to the pump yet
   * - 0x08
     - STATUS
     - raised gain
     - 15
     - 0
     - RO
     - The tracking rule has raised the gain to the 2^-8 stage's
   * -
     -
     - re-centres
     - 14:13
     - 0
     - RO
     - Re-centres made since the search began
   * -
     -
     - lol cause
     - 12:11
     - 0
     - RO
     - Cause of the last lol from the clamp, count or sign-run rule, see below. A window lol leaves it as it was
   * -
     -
     - cal_fail cause
     - 10:8
     - 0
     - RO
     - Cause of cal_fail, see below
   * -
     -
     - clamp
     - 7
     - 0
     - RO
     - The accumulator sits on a clamp
   * -
     -
     - cal_fail
     - 6
     - 0
     - RO
     - Calibration failed, the codes are held
   * -
     -
     - lol
     - 5
     - 0
     - RO
     - Lock was lost to a rule and not qualified again since, or the window raised lol and it has not been cleared
   * -
     -
     - locked
     - 4
     - 0
     - RO
     - Lock qualified
   * -
     -
     - state
     - 3:0
     - 0
     - RO
     - Sequencer state, see below
   * - 0x09
     - CODES
     - coarse
     - 14:8
     - 64
     - RO
     - Coarse code on the bank
   * -
     -
     - fine
     - 6:0
     - 40
     - RO
     - Integer part of the accumulator
   * - 0x0A
     - COUNT
     - count
     - 11:0
     - 0
     - RO
     - clk_fb edges in the last completed window
   * - 0x0B
     - PHASE
     - search fault
     - 3
     - 0
     - RO
     - The window read only one level through the last band search
   * -
     -
     - lock fault
     - 2
     - 0
     - RO
     - The window did not read high through the first lock qualification after the search, or read low where lock was qualified again
   * -
     -
     - armed
     - 1
     - 0
     - RO
     - The window rule is armed
   * -
     -
     - window lol
     - 0
     - 0
     - RO
     - The window raised lol. Held until CTRL window clear, disable or reset

The band step in counts comes from the correction window. With 512 reference cycles one count
is 32 × 312.5 MHz / 512 = 19.5 MHz of oscillator frequency, so an 18 MHz band is 0.92 counts
and BAND holds 15/16. A longer correction window needs a proportionally larger value.

Sequencer states
----------------

.. list-table::
   :header-rows: 1
   :widths: 8 12 60 20

   * - State
     - Name
     - What happens
     - Leaves after
   * - 0
     - IDLE
     - Disabled or manual mode
     - enable and auto
   * - 1
     - POWER
     - Waits until 94 clk_ctrl cycles (1.2 µs) have passed since vco_en
     - the wait
   * - 2
     - SEARCH
     - Fine code loaded with 40.0 and pfd_en low. Seven successive-approximation steps over the coarse code, each a settling time of 4 cycles and a search window
     - 7 windows, 274 cycles at the defaults
   * - 3
     - CORRECT
     - One correction window two codes slower than the search's result (2^(correction - search - 1) codes for other windows), then the coarse code moves by the count error divided by the band step in counts, rounded
     - about 150 cycles
   * - 4
     - PULLIN
     - pfd_en high, integral path off, so the proportional path pulls in
     - 16 cycles
   * - 5
     - GAIN2
     - Integral path at the start shift (2^-2)
     - 32 cycles
   * - 6
     - GAIN4
     - Start shift + 2 (2^-4). Back-to-back correction windows begin here
     - 32 cycles
   * - 7
     - GAIN6
     - Start shift + 4 (2^-6), then the re-centre test
     - 32 cycles
   * - 8
     - GAIN8
     - Start shift + 6 (2^-8)
     - 16 cycles
   * - 9
     - TRACK
     - Tracking shift. Lock is qualified here and watched for loss
     - lol with relock, or disable
   * - 10
     - HOLD
     - cal_fail set. Codes held, pfd_en low, integral path off
     - disable

Every state except IDLE, HOLD and TRACK after the first lock has a watchdog of 1023 clk_ctrl
cycles (13 µs), restarted by each search step. A state that outlasts it sets cal_fail with
cause 4.

.. list-table:: cal_fail causes (STATUS bits 10:8)
   :header-rows: 1
   :widths: 10 90

   * - Cause
     - Meaning
   * - 1
     - A window counted no clk_fb edge, or clk_fb had stopped when it ended, in the search or before the first lock
   * - 2
     - The correction window, or a window before the first lock, was off by more than 1/8 of its length
   * - 3
     - The accumulator stayed on a clamp for 32 cycles in acquisition after 4 rescues, or with the coarse code already at the end it would move toward
   * - 4
     - A state outlasted its watchdog

.. list-table:: lol causes (STATUS bits 12:11)
   :header-rows: 1
   :widths: 10 90

   * - Cause
     - Meaning
   * - 1
     - The accumulator stayed on a clamp for 32 clk_ctrl cycles
   * - 2
     - A correction window was off by more than 2 counts
   * - 3
     - One bang-bang sign ran for more than 512 decisions

A lol from the phase window is flagged in PHASE bit 0 and not in this field.

The sequence
------------

After the power-up wait the search looks for the coarse code whose frequency is just above the
target. It tries each bit from the top, with code 64 first, and keeps the bit when the count of
clk_fb edges over 128 reference cycles is above 128, which means the trial code is still fast.
One count at 128 cycles is 78 MHz, which is far coarser than an 18 MHz band, so the search ends
anywhere from 0 to 78 MHz plus a band above the target, and a longer count follows.

The correction window is counted two codes slower than the search's result, near the middle of
that span. Over 512 reference cycles a count is 19.5 MHz, and the coarse code moves by the count
error divided by the band step in counts. For example, a count of 514 with BAND at 15/16 moves
the code up (slower) by round(2.13) = 2. The count can be off by almost one (19.5 MHz) depending
on where the window starts against clk_fb, and a count is not a band, so a move of n counts
lands up to ``|19.5 n - b m|`` MHz from where it aims, for a real band step b and a move of m codes.
Starting two codes slower keeps the count error within about three, which holds that term to
a few MHz. Counted at the search's own code, the error reached five or six counts and the
residual went past 26 MHz. Worked out over every count error and start phase, the residual
stays within 25.6 MHz for band steps from 16.5 to 21 MHz, and the Icarus sweeps of the logic
bench (384 runs at each step) left at most 22.6 MHz. That stays inside the fine bank's reach of
50 MHz, and the re-centring below takes up the rest. The Gray counter on clk_fb runs freely and clk_ctrl only samples it, so a dead oscillator gives
a count of zero and cal_fail instead of a hang. A window that ends in the very cycle where the
next one starts is dropped, so a state never takes the count of a window that an earlier state
began (after a relock, for example, the search's first step could otherwise read the tracking
window's 512).

The PFD is then enabled, the proportional path pulls in for 16 cycles, and the integral gain
steps down from 2^-2 to 2^-8 on a fixed schedule. We don't wait for a quiet sign run, because at
2^-2 the bang-bang path limit-cycles with runs of 30 to 50 decisions. At the end of the 2^-6 stage
the fine code is tested against mid-scale. When its integer part is further from 40 than
BANDF / 2 + 2 (9.25 at the default), the coarse code moves one band toward the side the fine
code leans to, the accumulator moves by BANDF the other way, and the 2^-4 and 2^-6 stages run
again. A fine code of 52, for example, becomes about 37.5 at the next coarse code. Because a
band at a coarse carry can be 1.5 codes wide, the jump can miss BANDF by several steps, and
the repeated stages take that up. A re-centre that leaves the code further from 40 than it
found it is undone. At most two are made, and none past code 0 or 127.

A clamp that lasts 32 cycles before the first lock moves the coarse code one band toward the
clamp and starts the schedule again from 2^-2, at most 4 times. The fifth clamp, or one at the
end of the coarse range, sets cal_fail.

In TRACK, lock is declared when the accumulator has stayed within one fine step for 64 cycles
and the last correction window counted its length within one, provided that the accumulator is
off its clamps and the current sign run is shorter than 128 decisions. Lock typically comes 9 to 10 µs
after enable, depending on whether a re-centre was made. When 128 equal decisions arrive in a
row the gain is raised to the 2^-8 stage's until the sign changes, so that a slow frequency
step (about 1 MHz) is tracked without reaching the 512-decision rule, while a 5 MHz step still
reaches it and raises lol. After lol the loop keeps tracking, and lock may be qualified again,
which clears a lol raised by these three rules. The clamp and run conditions above hold there
too, so a code parked on its clamp or still running after a step keeps lol up instead of
declaring lock for a cycle at a time. With relock set the sequencer restarts the
search instead. The phase window below adds a fourth rule with its own sticky lol.

Phase window
------------

The three rules above all miss a large phase step of the reference. A 1 ns step, for example,
is removed by the proportional path in 0.16 to 0.28 µs, so the count stays within one and the
sign run stays far below 512 decisions. A second CML flip-flop beside bbpd therefore samples
D5's master latch on the reference edge. That latch runs a quarter of a clk_fb period ahead of
clk_fb, so the flip-flop output ``win`` reads high while the reference edge falls within about
±0.8 ns of the feedback edge and low outside. pll_ctrl captures ``win`` exactly as it captures
bb, on the falling edge of clk_ref, and hands four readings to each clk_ctrl cycle.

In lock ``win`` always reads high, because jitter, supply pushing and a 5 MHz frequency step
move the reference edge by tens of picoseconds at most. Once the rule is armed, a clk_ctrl cycle
in TRACK with lock declared in which any of the four readings is low is a window event. The
event raises lol and sets PHASE bit 0. Both stay set until CTRL is written with window clear,
until enable or auto is cleared, or until reset, so a slow reader of STATUS can't miss them.
The event also drops ``locked`` and restarts the lock qualification, but the sequence is not
restarted unless CTRL window relock is set. The loop keeps tracking, and ``locked`` rises
again once the normal rules qualify lock, typically 1 to 2 µs later. From then on ``locked``
and lol are both high until lol is cleared, which means lock was lost to the window and has
been qualified again since. With window relock set, the search restarts from the top and lol
is held through it.

A window that is stuck or reversed would raise lol after every lock, so the rule arms only when
``win`` has shown that it works:

* During the band search pfd_en is low and the phase walks through every value, so ``win``
  must read both levels somewhere in SEARCH and CORRECT. If it read only one, PHASE bit 3 is
  set at the next lock and the rule stays disarmed. This catches a window stuck high, which
  would otherwise be silently dead.
* At the first lock after a search, ``win`` must have read high in every reading of the 64
  cycles before lock was declared. Otherwise PHASE bit 2 is set and the rule stays disarmed.
  This catches a window stuck low or with its sense reversed.

After a lol from any rule or from the window, the rule disarms. When lock is qualified again
the phase excursion may still be dying away, so the rule arms again only after 64 cycles in a
row with every reading high. If ``win`` still reads low in the cycle where lock is qualified
again, PHASE bit 2 is set instead. Both fault bits and the armed state are cleared when a new
search starts. In manual mode the sequencer stays in IDLE and the rule is never armed.
