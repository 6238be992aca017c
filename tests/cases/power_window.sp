* power window measures on known signals
.param vdd=1.2 vcc=2.5 tref=3.2e-9 tenable=0.3e-9 tstart=0.9e-9
.include shifts.spice

* 30 mA from vcc inside the window from 0.9 to 4.1 ns, 10 mA before and 50 mA after it
vcc supply_cc 0 {vcc}
icc_load supply_cc 0 pwl(0 10m 0.88n 10m 0.89n 30m 4.11n 30m 4.12n 50m)
vdd supply_dd 0 {vdd}
idd_load supply_dd 0 2m

* Reference edges at 1.0 and 4.2 ns, feedback edges shifted from them. The edges at 0.2 and
* 0.25 ns come before pfd_en and must not count.
vref clk_ref 0 pwl(0 0 0.19n 0 0.21n {vdd} 0.6n {vdd} 0.62n 0
+ 0.99n 0 1.01n {vdd} 2.6n {vdd} 2.62n 0 4.19n 0 4.21n {vdd})
vfb clk_fb 0 pwl(0 0 0.24n 0 0.26n {vdd} 0.6n {vdd} 0.62n 0
+ {0.99n+shift_start} 0 {1.01n+shift_start} {vdd} 2.6n {vdd} 2.62n 0
+ {4.19n+shift_end} 0 {4.21n+shift_end} {vdd})
vpfd pfd_en 0 pwl(0 0 0.3n 0 0.33n {vdd})

* tank at 10 GHz, I and Q at 5 GHz with 0.4 V and 0.3 V of swing
vtank tank 0 sin(0 1 10e9)
vip ip 0 sin(2.3 0.2 5e9)
vqp qp 0 sin(2.3 0.15 5e9 0 0 90)

.subckt stub ref
vv vctrl ref 0.61
rv vctrl ref 1k
.ends
xpll 0 stub

.tran 1p 4.3509n 0 2p
.include measure.spice
.end
