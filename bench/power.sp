* truquad-clock power: the whole analog top in lock, outputs loaded
.include circuits/oscillator.spice
.include circuits/pll.spice

* reference
* tfirst is the middle of the first rising edge. It lines clk_ref up with clk_fb as the
* dividers start in this deck, so that the PFD finds the loop in lock when pfd_en rises.
* At tfirst = 1 ns clk_fb led clk_ref by 337 ps before pfd_en rose. Any change to the
* divider chain or the reference path moves that, and pfd_error_*_ps then show it.
.param fref=312.5e6
.param tref={1/fref}
.param tfirst=0.663n
.param tenable={tfirst+2.5*tref}
.param tstart={tfirst+3*tref}
.param tend={tfirst+6*tref}
.param tstop={tend+0.2n}
.csparam tfirst={tfirst}
.csparam tref={tref}
.csparam vcc_level={vcc}
.csparam vdd_level={vdd}

* supplies
* The analog top's supply nets have their own names here. ngspice's parameter pass turns a
* node named like a parameter (vcc, vdd) into a new, unconnected node when it stands at the
* 100th port or later of an instance, and pll has 103 ports.
vcc supply_cc 0 {vcc}
vdd supply_dd 0 {vdd}

* The logic's outputs are held, and the logic's own power is not in this deck. The coarse
* code and the fine code are the loop bench's fit at typical (coarse 55, fine preset 34.39,
* held at 34). Set bits go to logic_high and clear bits to ground.
vhigh logic_high 0 {vdd}
vbias bias_en 0 {vdd}
vvco vco_en 0 {vdd}
vpfd pfd_en 0 pwl(0 0 {tenable} 0 {tenable+30p} {vdd})

* reference, 50 ohm per side, 30 ps edges
vrefp refp_source 0 pulse({vcc-0.5} {vcc-0.3} {tfirst-15p} 30p 30p {tref/2-30p} {tref})
vrefn refn_source 0 pulse({vcc-0.3} {vcc-0.5} {tfirst-15p} 30p 30p {tref/2-30p} {tref})
rrefp refp_source refp 50
rrefn refn_source refn 50

* analog top, coarse 55 = 0110111, c0 first
xpll refp refn ip in qp qn clk_ref clk_fb bb win pfd_en bias_en vco_en
+ logic_high logic_high logic_high 0 logic_high logic_high 0
+ logic_high logic_high logic_high logic_high logic_high logic_high logic_high logic_high logic_high logic_high
+ logic_high logic_high logic_high logic_high logic_high logic_high logic_high logic_high logic_high logic_high
+ logic_high logic_high logic_high logic_high logic_high logic_high logic_high logic_high logic_high logic_high
+ logic_high logic_high logic_high logic_high 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ supply_cc supply_dd 0 pll

* I and Q into 100 fF per side
cip ip 0 100f
cin in 0 100f
cqp qp 0 100f
cqn qn 0 100f

* logic inputs on clk_ref, clk_fb, bb and win
* The load inverters run from their own supply, because their switching belongs to the
* logic's power and not to the analog top's.
vlogic vdd_logic 0 {vdd}
xload_ref load_ref clk_ref vdd_logic 0 sg13g2_inv_1
xload_fb load_fb clk_fb vdd_logic 0 sg13g2_inv_1
xload_bb load_bb bb vdd_logic 0 sg13g2_inv_1
xload_win load_win win vdd_logic 0 sg13g2_inv_1

* start from a small imbalance of the tank
.ic v(xpll.tp)={vcc+0.02} v(xpll.tn)={vcc-0.02}

btank tank 0 v=v(xpll.tp)-v(xpll.tn)
.options method=trap

* 2 ps maximum step, as in the loop bench's oscillator fit that gave the coarse code
.tran 1p {tstop} 0 2p
.save v(tank) v(clk_ref) v(clk_fb) v(xpll.vctrl) i(vcc) i(vdd) v(ip) v(in) v(qp) v(qn)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
rusage all
wrdata waves.txt v(tank) v(clk_ref) v(clk_fb) v(xpll.vctrl) i(vcc) i(vdd)

let tstart = tfirst + 3 * tref
let tmiddle = tfirst + 4 * tref
let tlast = tfirst + 5 * tref
let tend = tfirst + 6 * tref
let half = vdd_level / 2

* supply currents over three whole reference cycles, and the first and last alone
let icc = 1
let idd = 1
let icc_first = 1
let icc_last = 1
meas tran icc avg i(vcc) from=$&tstart to=$&tend
meas tran idd avg i(vdd) from=$&tstart to=$&tend
meas tran icc_first avg i(vcc) from=$&tstart to=$&tmiddle
meas tran icc_last avg i(vcc) from=$&tlast to=$&tend
if icc >= 0 or idd >= 0 or icc_first >= 0 or icc_last >= 0
  echo supply current measure failed
  quit 1
end

* oscillator over 80 cycles inside the window
let ta = -1
let tb = -1
meas tran ta when v(tank)=0 rise=1 td=$&tstart
meas tran tb when v(tank)=0 rise=81 td=$&tstart
if ta < 0 or tb < 0
  echo tank crossing missing
  quit 1
end

* PFD inputs at the three reference edges of the window
let ref_a = -1
let ref_b = -1
let ref_c = -1
let fb_a = -1
let fb_b = -1
let fb_c = -1
let window_a = tstart - tref / 2
let window_b = tmiddle - tref / 2
let window_c = tlast - tref / 2
meas tran ref_a when v(clk_ref)=$&half rise=1 td=$&window_a
meas tran ref_b when v(clk_ref)=$&half rise=1 td=$&window_b
meas tran ref_c when v(clk_ref)=$&half rise=1 td=$&window_c
meas tran fb_a when v(clk_fb)=$&half rise=1 td=$&window_a
meas tran fb_b when v(clk_fb)=$&half rise=1 td=$&window_b
meas tran fb_c when v(clk_fb)=$&half rise=1 td=$&window_c
if ref_a < 0 or ref_b < 0 or ref_c < 0 or fb_a < 0 or fb_b < 0 or fb_c < 0
  echo clk_ref or clk_fb edge missing
  quit 1
end
let vctrl = -1
meas tran vctrl avg v(xpll.vctrl) from=$&tstart to=$&tend
if vctrl < 0
  echo vctrl measure failed
  quit 1
end

* I and Q swing
let ipmax = 0
let ipmin = 0
let qpmax = 0
let qpmin = 0
meas tran ipmax max v(ip) from=$&tstart to=$&tend
meas tran ipmin min v(ip) from=$&tstart to=$&tend
meas tran qpmax max v(qp) from=$&tstart to=$&tend
meas tran qpmin min v(qp) from=$&tstart to=$&tend

let vcc_mw = -icc * vcc_level * 1e3
let vdd_mw = -idd * vdd_level * 1e3
let total_mw = vcc_mw + vdd_mw
let icc_ma = -icc * 1e3
let idd_ma = -idd * 1e3
let icc_first_ma = -icc_first * 1e3
let icc_last_ma = -icc_last * 1e3
let fosc_ghz = 80 / (tb - ta) * 1e-9
let pfd_error_a_ps = (fb_a - ref_a) * 1e12
let pfd_error_b_ps = (fb_b - ref_b) * 1e12
let pfd_error_c_ps = (fb_c - ref_c) * 1e12
let i_swing = ipmax - ipmin
let q_swing = qpmax - qpmin
print total_mw vcc_mw vdd_mw
print icc_ma idd_ma icc_first_ma icc_last_ma
print fosc_ghz pfd_error_a_ps pfd_error_b_ps pfd_error_c_ps vctrl i_swing q_swing
.endc
.end
