* ptat: bandgap core, bias currents and loop references

.subckt ptat bias_en ib_rx ib_ck ib_fb ib_bb ib_bbc ib_vco ib_buf ib_d1 ib_d2 ib_d3 ib_d4 ib_d5 ib_win ib_winc icp vcm vvar vcc vdd gnd

* enable level shift
xinverter_p enable_n bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u $ plain inverter
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xinverter_n enable_n bias_en gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ plain inverter
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xshift_on level_n bias_en gnd gnd sg13_hv_nmos w=2u l=0.45u $ beats the weak pmos at 1.14 V
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xshift_off level_p enable_n gnd gnd sg13_hv_nmos w=2u l=0.45u $ beats the weak pmos at 1.14 V
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlatch_n level_n level_p vcc vcc sg13_hv_pmos w=0.5u l=1u $ weak cross-coupled load
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xlatch_p level_p level_n vcc vcc sg13_hv_pmos w=0.5u l=1u $ weak cross-coupled load
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_enable_n enable_n gnd 1.5f
cw_bias_en bias_en gnd 2f
cw_level_n level_n gnd 6.5f
cw_level_p level_p gnd 1.5f

* delta-Vbe core
xcore_mirror_a core_a ptat_gate vcc vcc sg13_hv_pmos w=20u l=2u $ 25 uA unit, long for ro
+ as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcore_mirror_b ptat_gate ptat_gate vcc vcc sg13_hv_pmos w=20u l=2u $ 25 uA unit, long for ro
+ as=6.8p ad=6.8p ps=40.68u pd=40.68u
xcore_unit core_a core_a gnd gnd npn13G2 Nx=1 $ one emitter
xcore_wide ptat_gate core_a core_emitter gnd npn13G2 Nx=8 $ ratio 8 gives VT ln 8
xcore_resistor core_emitter gnd gnd rppd w=1u l=8.4u $ 54 mV at 25 uA
cw_core_a core_a gnd 2.5f
cw_ptat_gate ptat_gate gnd 11.5f
cw_core_emitter core_emitter gnd 1f

* start-up
* The sense npn sits behind an hv cascode because its collector would
* otherwise see the whole supply while the core is off.
xstart_pullup start_node gnd vcc vcc sg13_hv_pmos w=0.5u l=4u $ about 10 uA
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xstart_cascode start_node vcc start_collector gnd sg13_hv_nmos w=1u l=0.5u $ holds the sense Vce below 2 V
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstart_sense start_collector core_a gnd gnd npn13G2 Nx=1 $ copies the core unit
xstart_kick ptat_gate start_node gnd gnd sg13_hv_nmos w=1u l=1u $ pulls the mirror gate down
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
cw_start_node start_node gnd 1.5f
cw_start_collector start_collector gnd 1f

* Vbe over R branch
xctat_feed ctat_collector ptat_gate vcc vcc sg13_hv_pmos w=20u l=2u $ 25 uA PTAT feed
+ as=6.8p ad=6.8p ps=40.68u pd=40.68u
xctat_sense ctat_collector ctat_base gnd gnd npn13G2 Nx=1 $ one emitter
xctat_follower ctat_gate ctat_collector ctat_base gnd sg13_hv_nmos w=4u l=1u $ follower, Vgs lifts the sense collector
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xctat_resistor ctat_base gnd gnd rppd w=0.5u l=34u $ Vbe over 18 kohm
xctat_mirror ctat_gate ctat_gate vcc vcc sg13_hv_pmos w=32u l=2u $ 43 uA at core density
+ as=10.88p ad=10.88p ps=64.68u pd=64.68u
cw_ctat_collector ctat_collector gnd 1.5f
cw_ctat_base ctat_base gnd 1.5f
cw_ctat_gate ctat_gate gnd 3f

* flat current and icp sink
xflat_ptat flat_gate ptat_gate vcc vcc sg13_hv_pmos w=14.2u l=2u $ 18 uA PTAT share
+ as=4.828p ad=4.828p ps=29.08u pd=29.08u
xflat_ctat flat_gate ctat_gate vcc vcc sg13_hv_pmos w=32u l=2u $ 42 uA CTAT share
+ as=10.88p ad=10.88p ps=64.68u pd=64.68u
xflat_diode flat_gate flat_gate gnd gnd sg13_lv_nmos w=4u l=1u $ 61 uA reference
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
xicp_mirror icp flat_gate icp_source gnd sg13_lv_nmos w=3.4u l=1u $ 50 uA from 61 uA
+ as=1.156p ad=1.156p ps=7.48u pd=7.48u
xicp_switch icp_source bias_en gnd gnd sg13_lv_nmos w=10u l=0.13u $ drop about 1 mV
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
cw_flat_gate flat_gate gnd 2.5f
cw_icp icp gnd 0.5f
cw_icp_source icp_source gnd 1f

* vcm reference
xreference_ptat reference_gate ptat_gate vcc vcc sg13_hv_pmos w=5.3u l=2u $ 6.6 uA PTAT share
+ as=1.802p ad=1.802p ps=11.28u pd=11.28u
xreference_ctat reference_gate ctat_gate vcc vcc sg13_hv_pmos w=12u l=2u $ 16 uA CTAT share
+ as=4.08p ad=4.08p ps=24.68u pd=24.68u
xreference_replica reference_gate reference_gate reference_source gnd npn13G2 Nx=1 $ follower density
xreference_resistor reference_source gnd gnd rppd w=0.5u l=51.7u $ 0.6 V at 23 uA
cw_reference_gate reference_gate gnd 2.5f
cw_reference_source reference_source gnd 1f

* vcm follower
* Flipped follower with an RC compensation network on its drain node. The
* follower pole sits at gm over the 100 pF decoupling, and the network's zero
* cancels it to damp the loop.
xfollower_ptat follower_drain ptat_gate vcc vcc sg13_hv_pmos w=32u l=2u $ 40 uA PTAT share
+ as=10.88p ad=10.88p ps=64.68u pd=64.68u
xfollower_ctat follower_drain ctat_gate vcc vcc sg13_hv_pmos w=72u l=2u $ 97 uA CTAT share
+ as=24.48p ad=24.48p ps=144.7u pd=144.7u
xfollower follower_drain reference_gate vcm gnd npn13G2 Nx=5 $ 125 uA, replica density
xfollower_load follower_drain vcm gnd rppd w=0.5u l=76u $ 40 kohm sets the dc gain
xcomp_resistor follower_drain comp gnd rppd w=0.5u l=11u $ 6 kohm, zero near the vcm pole
xcomp_capacitor comp gnd cap_cmim w=45u l=45u $ 3 pF, dominant pole
xshunt vcm follower_drain shunt_source gnd sg13_hv_nmos w=10u l=0.5u $ wide for gm
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xshunt_resistor shunt_source gnd gnd rppd w=2u l=8u $ keeps the follower out of saturation
xpullup vcm ptat_gate vcc vcc sg13_hv_pmos w=80u l=2u $ 100 uA for sourcing
+ as=27.2p ad=27.2p ps=160.7u pd=160.7u
cw_follower_drain follower_drain gnd 3f
cw_vcm vcm gnd 8.5f
cw_comp comp gnd 1f
cw_shunt_source shunt_source gnd 1f

* vcm decoupling
* The pump's 0.45 pC pulses are taken by this capacitance alone.
xvcm_decap_0 vcm gnd cap_cmim w=75u l=75u $ 8.4 pF
xvcm_decap_1 vcm gnd cap_cmim w=75u l=75u $ 8.4 pF
xvcm_decap_2 vcm gnd cap_cmim w=75u l=75u $ 8.4 pF
xvcm_decap_3 vcm gnd cap_cmim w=75u l=75u $ 8.4 pF
xvcm_decap_4 vcm gnd cap_cmim w=75u l=75u $ 8.4 pF
xvcm_decap_5 vcm gnd cap_cmim w=75u l=75u $ 8.4 pF
xvcm_decap_6 vcm gnd cap_cmim w=75u l=75u $ 8.4 pF
xvcm_decap_7 vcm gnd cap_cmim w=75u l=75u $ 8.4 pF
xvcm_decap_8 vcm gnd cap_cmim w=75u l=75u $ 8.4 pF
xvcm_decap_9 vcm gnd cap_cmim w=75u l=75u $ 8.4 pF
xvcm_decap_10 vcm gnd cap_cmim w=75u l=75u $ 8.4 pF
xvcm_decap_11 vcm gnd cap_cmim w=75u l=75u $ 8.4 pF

* varactor gate bias
* The replica runs on a CTAT current, deep in weak inversion and over a resistor, so vvar
* falls about 0.9 mV/K relative to vcm. The tank's frequency falls as it warms, mostly because
* the PTAT tail swings it harder, and the lower gate bias takes out enough varactor capacitance
* to cancel most of that.
xvvar_feed vvar ctat_gate vcc vcc sg13_hv_pmos w=3.72u l=2u $ 5 uA CTAT share
+ as=1.265p ad=1.265p ps=8.12u pd=8.12u
xvvar_replica vvar vvar vvar_source gnd sg13_hv_nmos w=100u l=0.5u $ wide for a steep Vgs fall
+ as=34p ad=34p ps=200.7u pd=200.7u
xvvar_resistor vvar_source vcm gnd rppd w=0.5u l=11.3u $ 6 kohm, 30 mV at 5 uA
xvvar_decap vvar gnd cap_cmim w=18u l=18u $ 0.5 pF
cw_vvar vvar gnd 2f
cw_vvar_source vvar_source gnd 1f

* always-on outputs
xout_rx ib_rx ptat_gate vcc vcc sg13_hv_pmos w=80u l=2u $ 4x core unit
+ as=27.2p ad=27.2p ps=160.7u pd=160.7u
xout_ck ib_ck ptat_gate vcc vcc sg13_hv_pmos w=80u l=2u $ 4x core unit
+ as=27.2p ad=27.2p ps=160.7u pd=160.7u
cw_ib_rx ib_rx gnd 0.5f
cw_ib_ck ib_ck gnd 0.5f

* gated outputs, off while bias_en is low
xout_fb tap_fb ptat_gate vcc vcc sg13_hv_pmos w=80u l=2u $ 4x core unit
+ as=27.2p ad=27.2p ps=160.7u pd=160.7u
xswitch_fb ib_fb level_n tap_fb vcc sg13_hv_pmos w=10u l=0.45u $ drop below 50 mV
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xout_bb tap_bb ptat_gate vcc vcc sg13_hv_pmos w=80u l=2u $ 4x core unit
+ as=27.2p ad=27.2p ps=160.7u pd=160.7u
xswitch_bb ib_bb level_n tap_bb vcc sg13_hv_pmos w=10u l=0.45u $ drop below 50 mV
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xout_bbc tap_bbc ptat_gate vcc vcc sg13_hv_pmos w=80u l=2u $ 4x core unit
+ as=27.2p ad=27.2p ps=160.7u pd=160.7u
xswitch_bbc ib_bbc level_n tap_bbc vcc sg13_hv_pmos w=10u l=0.45u $ drop below 50 mV
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xout_vco tap_vco ptat_gate vcc vcc sg13_hv_pmos w=115u l=2u $ PTAT share, 179 uA in all at typical
+ as=39.1p ad=39.1p ps=230.7u pd=230.7u
xout_vco_ctat tap_vco ctat_gate vcc vcc sg13_hv_pmos w=34.6u l=2u $ CTAT share, the tail rises 15 % from -40 to 125 C at ss
+ as=11.76p ad=11.76p ps=69.88u pd=69.88u
xswitch_vco ib_vco level_n tap_vco vcc sg13_hv_pmos w=10u l=0.45u $ drop below 50 mV
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xout_buf tap_buf ptat_gate vcc vcc sg13_hv_pmos w=80u l=2u $ 4x core unit
+ as=27.2p ad=27.2p ps=160.7u pd=160.7u
xswitch_buf ib_buf level_n tap_buf vcc sg13_hv_pmos w=10u l=0.45u $ drop below 50 mV
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xout_d1 tap_d1 ptat_gate vcc vcc sg13_hv_pmos w=80u l=2u $ 4x core unit
+ as=27.2p ad=27.2p ps=160.7u pd=160.7u
xswitch_d1 ib_d1 level_n tap_d1 vcc sg13_hv_pmos w=10u l=0.45u $ drop below 50 mV
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xout_d2 tap_d2 ptat_gate vcc vcc sg13_hv_pmos w=80u l=2u $ 4x core unit
+ as=27.2p ad=27.2p ps=160.7u pd=160.7u
xswitch_d2 ib_d2 level_n tap_d2 vcc sg13_hv_pmos w=10u l=0.45u $ drop below 50 mV
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xout_d3 tap_d3 ptat_gate vcc vcc sg13_hv_pmos w=80u l=2u $ 4x core unit
+ as=27.2p ad=27.2p ps=160.7u pd=160.7u
xswitch_d3 ib_d3 level_n tap_d3 vcc sg13_hv_pmos w=10u l=0.45u $ drop below 50 mV
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xout_d4 tap_d4 ptat_gate vcc vcc sg13_hv_pmos w=80u l=2u $ 4x core unit
+ as=27.2p ad=27.2p ps=160.7u pd=160.7u
xswitch_d4 ib_d4 level_n tap_d4 vcc sg13_hv_pmos w=10u l=0.45u $ drop below 50 mV
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xout_d5 tap_d5 ptat_gate vcc vcc sg13_hv_pmos w=80u l=2u $ 4x core unit
+ as=27.2p ad=27.2p ps=160.7u pd=160.7u
xswitch_d5 ib_d5 level_n tap_d5 vcc sg13_hv_pmos w=10u l=0.45u $ drop below 50 mV
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xout_win tap_win ptat_gate vcc vcc sg13_hv_pmos w=80u l=2u $ 4x core unit
+ as=27.2p ad=27.2p ps=160.7u pd=160.7u
xswitch_win ib_win level_n tap_win vcc sg13_hv_pmos w=10u l=0.45u $ drop below 50 mV
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
xout_winc tap_winc ptat_gate vcc vcc sg13_hv_pmos w=80u l=2u $ 4x core unit
+ as=27.2p ad=27.2p ps=160.7u pd=160.7u
xswitch_winc ib_winc level_n tap_winc vcc sg13_hv_pmos w=10u l=0.45u $ drop below 50 mV
+ as=3.4p ad=3.4p ps=20.68u pd=20.68u
cw_tap_fb tap_fb gnd 1f
cw_ib_fb ib_fb gnd 0.5f
cw_tap_bb tap_bb gnd 1f
cw_ib_bb ib_bb gnd 0.5f
cw_tap_bbc tap_bbc gnd 1f
cw_ib_bbc ib_bbc gnd 0.5f
cw_tap_vco tap_vco gnd 1f
cw_ib_vco ib_vco gnd 0.5f
cw_tap_buf tap_buf gnd 1f
cw_ib_buf ib_buf gnd 0.5f
cw_tap_d1 tap_d1 gnd 1f
cw_ib_d1 ib_d1 gnd 0.5f
cw_tap_d2 tap_d2 gnd 1f
cw_ib_d2 ib_d2 gnd 0.5f
cw_tap_d3 tap_d3 gnd 1f
cw_ib_d3 ib_d3 gnd 0.5f
cw_tap_d4 tap_d4 gnd 1f
cw_ib_d4 ib_d4 gnd 0.5f
cw_tap_d5 tap_d5 gnd 1f
cw_ib_d5 ib_d5 gnd 0.5f
cw_tap_win tap_win gnd 1f
cw_ib_win ib_win gnd 0.5f
cw_tap_winc tap_winc gnd 1f
cw_ib_winc ib_winc gnd 0.5f

.ends ptat
