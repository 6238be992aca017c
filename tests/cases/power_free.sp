* power free pass on known signals
.param vdd=1.2 vcc=2.5 tref=3.2e-9 tsearch=0.3e-9 tfinish=10.5009e-9
.param tsource=21e-9 tenable=21e-9
.include clk_fb.spice

* reference, held until the deck gives its edge
vrefp refp_source 0 pulse({vcc-0.5} {vcc-0.3} {tsource-15p} 30p 30p {tref/2-30p} {tref})
vrefn refn_source 0 pulse({vcc-0.3} {vcc-0.5} {tsource-15p} 30p 30p {tref/2-30p} {tref})
rrefp refp_source refp 50
rrefn refn_source refn 50
rloadp refp 0 1meg
rloadn refn 0 1meg

* clk_ref follows the reference through a line of exactly 0.25 ns
ediff difference 0 refp refn 1
tdelay difference 0 far 0 z0=50 td=0.25n
rfar far 0 50
bclk clk_ref 0 v={vdd/2}+{vdd/0.4}*v(far)

* vectors the deck writes
vcc supply_cc 0 {vcc}
rcc supply_cc 0 100
vdd supply_dd 0 {vdd}
rdd supply_dd 0 600
vtank tank 0 sin(0 1 10e9)
.subckt stub ref
vv vctrl ref 0.61
rv vctrl ref 1k
.ends
xpll 0 stub

.tran 1p {tfinish} 0 2p
.include measure.spice
.end
