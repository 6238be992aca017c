* power pass on known signals: free part, locked part and window
.param vdd=1.2 vcc=2.5 tref=3.2e-9 tsearch=0.3e-9 tfinish=10.5009e-9
.param tsource=21e-9 tenable=21e-9 tlead=0.8e-9 tahead=0.1e-9 tafter=0.15e-9
.include clk_fb.spice

* reference, held until the deck gives its edges
vrefp refp_source 0 pulse({vcc-0.5} {vcc-0.3} {tsource-15p} 30p 30p {tref/2-30p} {tref})
vrefn refn_source 0 pulse({vcc-0.3} {vcc-0.5} {tsource-15p} 30p 30p {tref/2-30p} {tref})
rrefp refp_source refp 50
rrefn refn_source refn 50
rloadp refp 0 1meg
rloadn refn 0 1meg
vpfd pfd_en 0 pulse(0 {vdd} {tenable} 30p 30p 1 2)

* clk_ref follows the reference through a line of exactly 0.25 ns
ediff difference 0 refp refn 1
tdelay difference 0 far 0 z0=50 td=0.25n
rfar far 0 50
bclk clk_ref 0 v={vdd/2}+{vdd/0.4}*v(far)

* 25 mA from vcc and 2 mA from vdd throughout
vcc supply_cc 0 {vcc}
rcc supply_cc 0 100
vdd supply_dd 0 {vdd}
rdd supply_dd 0 600

* tank at 10 GHz, I and Q at 5 GHz with 0.4 V and 0.3 V of swing
vtank tank 0 sin(0 1 10e9)
vip ip 0 sin(2.3 0.2 5e9)
vqp qp 0 sin(2.3 0.15 5e9 0 0 90)
.subckt stub ref
vv vctrl ref 0.61
rv vctrl ref 1k
.ends
xpll 0 stub

.tran 1p 17.0509n 0 2p
.include free.spice
.include lock.spice
.include window.spice
.end
