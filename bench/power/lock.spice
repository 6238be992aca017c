* Locked part of the pass, in the same run after the free part. The reference's next edge is
* placed so that it meets clk_fb's edge a period after the free part's at the PFD, through the
* reference path's delay just measured, and pfd_en rises lead ahead of that edge. Both sources
* are changed once the measuring edge of the reference has fallen, so neither jumps.
.csparam lead={tlead}
.csparam ahead={tahead}
.csparam after={tafter}

.control
let delay = edge_ref - edge_source
if delay <= 0
  echo power: the reference path's delay is not positive
  quit 1
end
if delay >= period / 2
  echo power: the reference path's delay is not within half a period
  quit 1
end
let compare = edge_fb + period
let tsource = compare - delay
let tenable = compare - lead
let tstart = compare - ahead
let tend = tstart + period
let tstop = compare + period + after

* the measuring edge's fall, after which both sources change
let fallen = start + period / 2 + 60p
if fallen >= tenable
  echo power: pfd_en would rise before the reference's measuring edge has fallen
  quit 1
end
delete all
stop when time > $&fallen
resume
let last = time[length(time) - 1]
if last >= tenable
  echo power: the run passed pfd_en's rise before the reference fell
  quit 1
end
let ref_delay = tsource - 15p
alter @vrefp[pulse] = [ $&ref_low $&ref_high $&ref_delay 30p 30p $&width $&period ]
alter @vrefn[pulse] = [ $&ref_high $&ref_low $&ref_delay 30p 30p $&width $&period ]
alter @vpfd[pulse] = [ 0 $&vdd_level $&tenable 30p 30p 1 2 ]

* on to the end of the window and the second compared edge
delete all
stop when time > $&tstop
resume
let last = time[length(time) - 1]
if last < tstop
  echo power: the run ended before the second compared edge
  quit 1
end
print tsource tenable tstart tstop
.endc
