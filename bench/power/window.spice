* Window of the locked part: supply currents over one reference cycle from tstart to tend, and
* the PFD's inputs at the two compared edges that bound it, the first and second after pfd_en
* rises at tenable. The pass's control sets those times before this part runs.
.csparam supply_vcc={vcc}
.csparam supply_vdd={vdd}

.control
let edge_level = supply_vdd / 2

* Every measure starts from a value it cannot give, which a failed one keeps.
let none = -1e30
let icc = none
let idd = none
let vctrl = none
let ref_start = none
let ref_end = none
let fb_start = none
let fb_end = none
let tank_first = none
let tank_last = none
let ip_high = none
let ip_low = none
let qp_high = none
let qp_low = none

* supplies and vctrl
meas tran icc avg i(vcc) from=$&tstart to=$&tend
meas tran idd avg i(vdd) from=$&tstart to=$&tend
meas tran vctrl avg v(xpll.vctrl) from=$&tstart to=$&tend

* PFD error, feedback edge less reference edge
meas tran ref_start when v(clk_ref)=$&edge_level rise=1 td=$&tenable
meas tran ref_end when v(clk_ref)=$&edge_level rise=2 td=$&tenable
meas tran fb_start when v(clk_fb)=$&edge_level rise=1 td=$&tenable
meas tran fb_end when v(clk_fb)=$&edge_level rise=2 td=$&tenable

* tank over 32 cycles from tstart
meas tran tank_first when v(tank)=0 rise=1 td=$&tstart
meas tran tank_last when v(tank)=0 rise=33 td=$&tstart

* outputs
meas tran ip_high max v(ip) from=$&tstart to=$&tend
meas tran ip_low min v(ip) from=$&tstart to=$&tend
meas tran qp_high max v(qp) from=$&tstart to=$&tend
meas tran qp_low min v(qp) from=$&tstart to=$&tend

let failed = 0
foreach name icc idd vctrl ref_start ref_end fb_start fb_end tank_first tank_last ip_high ip_low qp_high qp_low
  if $name <= none
    echo power: measure $name failed
    let failed = 1
  end
end
if failed
  quit 1
end

let icc_ma = -icc * 1e3
let idd_ma = -idd * 1e3
let vcc_mw = -icc * supply_vcc * 1e3
let vdd_mw = -idd * supply_vdd * 1e3
let total_mw = vcc_mw + vdd_mw
let pfd_error_start_ps = (fb_start - ref_start) * 1e12
let pfd_error_end_ps = (fb_end - ref_end) * 1e12
let pfd_mean_ps = (pfd_error_start_ps + pfd_error_end_ps) / 2
let pfd_drift_ps = pfd_error_end_ps - pfd_error_start_ps
let fosc_ghz = 32e-9 / (tank_last - tank_first)
let i_swing = ip_high - ip_low
let q_swing = qp_high - qp_low
print icc_ma idd_ma vcc_mw vdd_mw total_mw
print pfd_error_start_ps pfd_error_end_ps pfd_mean_ps pfd_drift_ps fosc_ghz i_swing q_swing
rusage all
wrdata waves.txt v(tank) v(clk_ref) v(clk_fb) v(pfd_en) v(xpll.vctrl) i(vcc) i(vdd)
quit
.endc
