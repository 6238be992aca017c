* Locked pass: supply currents over one reference cycle from tstart, and the PFD's inputs at
* the two compared edges that bound it, the first and second after pfd_en rises at tenable

* supplies
.meas tran icc avg i(vcc) from={tstart} to={tstart+tref}
.meas tran idd avg i(vdd) from={tstart} to={tstart+tref}
.meas tran icc_ma param='-icc*1e3'
.meas tran idd_ma param='-idd*1e3'
.meas tran vcc_mw param='-icc*vcc*1e3'
.meas tran vdd_mw param='-idd*vdd*1e3'
.meas tran total_mw param='vcc_mw+vdd_mw'

* PFD error, feedback edge less reference edge
.meas tran ref_start when v(clk_ref)={vdd/2} rise=1 td={tenable}
.meas tran ref_end when v(clk_ref)={vdd/2} rise=2 td={tenable}
.meas tran fb_start when v(clk_fb)={vdd/2} rise=1 td={tenable}
.meas tran fb_end when v(clk_fb)={vdd/2} rise=2 td={tenable}
.meas tran pfd_error_start_ps param='(fb_start-ref_start)*1e12'
.meas tran pfd_error_end_ps param='(fb_end-ref_end)*1e12'
.meas tran pfd_mean_ps param='(pfd_error_start_ps+pfd_error_end_ps)/2'
.meas tran pfd_drift_ps param='pfd_error_end_ps-pfd_error_start_ps'

* tank over 32 cycles from tstart
.meas tran tank_first when v(tank)=0 rise=1 td={tstart}
.meas tran tank_last when v(tank)=0 rise=33 td={tstart}
.meas tran fosc_ghz param='32e-9/(tank_last-tank_first)'

* loop and outputs
.meas tran vctrl avg v(xpll.vctrl) from={tstart} to={tstart+tref}
.meas tran ip_high max v(ip) from={tstart} to={tstart+tref}
.meas tran ip_low min v(ip) from={tstart} to={tstart+tref}
.meas tran qp_high max v(qp) from={tstart} to={tstart+tref}
.meas tran qp_low min v(qp) from={tstart} to={tstart+tref}
.meas tran i_swing param='ip_high-ip_low'
.meas tran q_swing param='qp_high-qp_low'

.control
set wr_singlescale
set wr_vecnames
run
rusage all
wrdata waves.txt v(tank) v(clk_ref) v(clk_fb) v(pfd_en) v(xpll.vctrl) i(vcc) i(vdd)
quit
.endc
