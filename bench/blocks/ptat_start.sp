* ptat start-up, settling and operating point
.include header.spice
.include cells.spice
.options method=trap

* supplies ramp from zero in 100 ns, bias_en rises at 200 ns
vsupply_cc vcc 0 pwl(0 0 100n {vcc})
vsupply_dd vdd 0 pwl(0 0 100n {vdd})
venable enable_source 0 pwl(0 0 200n 0 200.1n {vdd})
renable enable_source bias_en 50

xptat bias_en rx ck fb bb bbc vco buf d1 d2 d3 d4 d5 win winc icp vcm vvar vcc vdd 0 ptat

* block mirror input, one npn13G2 diode over 1 kohm
.subckt mirror_load in
vsense in collector 0
xdiode collector collector emitter 0 npn13G2 Nx=1
xemitter emitter 0 0 rppd w=1u l=3.6u
.ends mirror_load
xload_rx rx mirror_load
xload_ck ck mirror_load
xload_fb fb mirror_load
xload_bb bb mirror_load
xload_bbc bbc mirror_load
xload_vco vco mirror_load
xload_buf buf mirror_load
xload_d1 d1 mirror_load
xload_d2 d2 mirror_load
xload_d3 d3 mirror_load
xload_d4 d4 mirror_load
xload_d5 d5 mirror_load
xload_win win mirror_load
xload_winc winc mirror_load

* pump reference diode
vsense_icp pump icp 0
xpump_diode pump pump vdd vdd sg13_lv_pmos w=10u l=0.5u
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u

* pump resistor to vctrl with the ripple capacitor, pump idle
xpump_resistor vcm vctrl 0 rppd w=0.5u l=3.8u
xripple vctrl 0 cap_cmim w=31u l=31u

* varactor gate bias resistors draw no current, so only their capacitance is kept
cvvar_load vvar 0 1p

.control
tran 0.5n 1.5u 0 1n
rusage trantime

* final values over the last 100 ns
meas tran ib_rx avg i(v.xload_rx.vsense) from=1.4u to=1.5u
meas tran ib_ck avg i(v.xload_ck.vsense) from=1.4u to=1.5u
meas tran ib_fb avg i(v.xload_fb.vsense) from=1.4u to=1.5u
meas tran ib_bb avg i(v.xload_bb.vsense) from=1.4u to=1.5u
meas tran ib_bbc avg i(v.xload_bbc.vsense) from=1.4u to=1.5u
meas tran ib_vco avg i(v.xload_vco.vsense) from=1.4u to=1.5u
meas tran ib_buf avg i(v.xload_buf.vsense) from=1.4u to=1.5u
meas tran ib_d1 avg i(v.xload_d1.vsense) from=1.4u to=1.5u
meas tran ib_d2 avg i(v.xload_d2.vsense) from=1.4u to=1.5u
meas tran ib_d3 avg i(v.xload_d3.vsense) from=1.4u to=1.5u
meas tran ib_d4 avg i(v.xload_d4.vsense) from=1.4u to=1.5u
meas tran ib_d5 avg i(v.xload_d5.vsense) from=1.4u to=1.5u
meas tran ib_win avg i(v.xload_win.vsense) from=1.4u to=1.5u
meas tran ib_winc avg i(v.xload_winc.vsense) from=1.4u to=1.5u
meas tran icp avg i(vsense_icp) from=1.4u to=1.5u
meas tran vcm_final avg v(vcm) from=1.4u to=1.5u
meas tran vvar_final avg v(vvar) from=1.4u to=1.5u
meas tran icc_supply avg i(vsupply_cc) from=1.4u to=1.5u
meas tran idd_supply avg i(vsupply_dd) from=1.4u to=1.5u

* gated branches just before bias_en rises
meas tran ib_fb_off find i(v.xload_fb.vsense) at=195n
meas tran icp_off find i(vsense_icp) at=195n
meas tran ib_rx_early find i(v.xload_rx.vsense) at=195n

* a failed measurement leaves no vector, so the deck stops here
let outputs = ib_rx + ib_ck + ib_fb + ib_bb + ib_bbc + ib_vco + ib_buf + ib_d1 + ib_d2 + ib_d3 + ib_d4 + ib_d5 + ib_win + ib_winc
let icc = -icc_supply
let icc_own = icc - outputs
let idd_own = -idd_supply - icp
echo "ib_rx = $&ib_rx"
echo "ib_ck = $&ib_ck"
echo "ib_fb = $&ib_fb"
echo "ib_bb = $&ib_bb"
echo "ib_bbc = $&ib_bbc"
echo "ib_vco = $&ib_vco"
echo "ib_buf = $&ib_buf"
echo "ib_d1 = $&ib_d1"
echo "ib_d2 = $&ib_d2"
echo "ib_d3 = $&ib_d3"
echo "ib_d4 = $&ib_d4"
echo "ib_d5 = $&ib_d5"
echo "ib_win = $&ib_win"
echo "ib_winc = $&ib_winc"
echo "icp = $&icp"
echo "vcm = $&vcm_final"
echo "vvar = $&vvar_final"
echo "ib_fb_off = $&ib_fb_off"
echo "icp_off = $&icp_off"
echo "ib_rx_early = $&ib_rx_early"
echo "icc = $&icc"
echo "icc_own = $&icc_own"
echo "idd_own = $&idd_own"

* start and settling, last time outside each band
let rx = i(v.xload_rx.vsense)
let fb = i(v.xload_fb.vsense)
let pump = i(vsense_icp)
let start_time = vecmax(time * (rx lt 0.5 * ib_rx))
let settle_rx = vecmax(time * (abs(rx - ib_rx) gt 0.01 * ib_rx))
let settle_fb = vecmax(time * (abs(fb - ib_fb) gt 0.01 * ib_fb))
let settle_icp = vecmax(time * (abs(pump - icp) gt 0.01 * icp))
let settle_vcm = vecmax(time * (abs(v(vcm) - vcm_final) gt 0.003))
let settle_vvar = vecmax(time * (abs(v(vvar) - vvar_final) gt 0.01 * vvar_final))
echo "start_time = $&start_time"
echo "settle_rx = $&settle_rx"
echo "settle_fb = $&settle_fb"
echo "settle_icp = $&settle_icp"
echo "settle_vcm = $&settle_vcm"
echo "settle_vvar = $&settle_vvar"

* device limits over the whole run
let npn_vce = vecmax(v(xptat.start_collector))
let npn_vce = max(npn_vce, vecmax(v(xptat.ctat_collector)))
let npn_vce = max(npn_vce, vecmax(v(xptat.ptat_gate) - v(xptat.core_emitter)))
let npn_vce = max(npn_vce, vecmax(v(xptat.follower_drain) - v(vcm)))
let npn_vbe_reverse = vecmax(v(vcm) - v(xptat.reference_gate))
let npn_vbe_reverse = max(npn_vbe_reverse, vecmax(v(xptat.core_emitter) - v(xptat.core_a)))
let lv_max = vecmax(v(xptat.flat_gate))
let lv_max = max(lv_max, vecmax(v(icp)))
let lv_max = max(lv_max, vecmax(v(xptat.enable_n)))
let lv_max = max(lv_max, vecmax(v(xptat.icp_source)))
echo "npn_vce_max = $&npn_vce"
echo "npn_vbe_reverse_max = $&npn_vbe_reverse"
echo "lv_terminal_max = $&lv_max"
.endc
.end
