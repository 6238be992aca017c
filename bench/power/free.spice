* Free pass: clk_fb's second rising edge after the search time, then the reference path's
* delay on one edge given after it. The first edge can end a short count as the dividers
* start, so the base is the edge after it. The reference is held until then, because an edge of it
* near the start can flip the dividers' first state, and the locked pass gives none that early.
.csparam vdd_level={vdd}
.csparam vcc_level={vcc}
.csparam period={tref}
.csparam search={tsearch}
.csparam finish={tfinish}

.control
set wr_singlescale
set wr_vecnames
let low = 0.25 * vdd_level
let high = 0.75 * vdd_level
let half = 0.5 * vdd_level

* clk_fb low after the search time
stop when time > $&search when v(clk_fb) < $&low
run
let low_fb = time[length(time) - 1]
if low_fb >= finish
  echo power: clk_fb was not low after the search time
  quit 1
end

* its next rising edge
delete all
stop when v(clk_fb) > $&high
resume
let last = time[length(time) - 1]
if last >= finish
  echo power: clk_fb did not rise after it was low
  quit 1
end
let first_fb = -1
meas tran first_fb when v(clk_fb)=$&half rise=1 td=$&low_fb
if first_fb < 0
  echo power: clk_fb edge missing
  quit 1
end

* low again, and the edge after a whole count
delete all
stop when v(clk_fb) < $&low
resume
let again_fb = time[length(time) - 1]
if again_fb >= finish
  echo power: clk_fb was not low after its first edge
  quit 1
end
delete all
stop when v(clk_fb) > $&high
resume
let last = time[length(time) - 1]
if last >= finish
  echo power: clk_fb did not rise a second time
  quit 1
end
let edge_fb = -1
meas tran edge_fb when v(clk_fb)=$&half rise=1 td=$&again_fb
if edge_fb < 0
  echo power: clk_fb's second edge missing
  quit 1
end

* one reference edge centred 65 ps from here, with the pulse's levels and period
let start = time[length(time) - 1] + 50p
let edge_source = start + 15p
let ref_low = vcc_level - 0.5
let ref_high = vcc_level - 0.3
let width = period / 2 - 30p
alter @vrefp[pulse] = [ $&ref_low $&ref_high $&start 30p 30p $&width $&period ]
alter @vrefn[pulse] = [ $&ref_high $&ref_low $&start 30p 30p $&width $&period ]
delete all
stop when v(clk_ref) > $&high
resume
let last = time[length(time) - 1]
if last >= finish
  echo power: clk_ref did not rise after the reference edge
  quit 1
end
let edge_ref = -1
meas tran edge_ref when v(clk_ref)=$&half rise=1 td=$&start
if edge_ref < 0
  echo power: clk_ref edge missing
  quit 1
end

let fb_low = low_fb
let fb_first = first_fb
let fb_rise = edge_fb
let ref_source = edge_source
let ref_rise = edge_ref
print fb_low fb_first fb_rise ref_source ref_rise
rusage all
wrdata waves.txt v(tank) v(clk_ref) v(clk_fb) v(xpll.vctrl) i(vcc) i(vdd)
quit
.endc
