* Oscillator core, cross-coupled npn13G2 pair
.subckt vco_core tp tn ib vco_en vcc vdd gnd

* switching pair
xq_p tp base_p emit gnd npn13G2 Nx=6           $ class-B peaks of 2.6 mA per emitter at most, at fast and coarse 0
xq_n tn base_n emit gnd npn13G2 Nx=6

* base coupling
xcc_p tn base_p cap_cmim w=13.9u l=13.9u      $ 292 fF, scaled with the six-emitter pair
xcc_n tp base_n cap_cmim w=13.9u l=13.9u
xrb_p base_p vbias gnd rppd w=0.5u l=7.5u      $ 4 kohm, keeps the base node Q high
xrb_n base_n vbias gnd rppd w=0.5u l=7.5u

* base bias, 0.6 vcc filtered
* Kept well below the old 0.68 vcc so that the pair's base-collector junction stays under 0.3 V
* forward at the clamped swing with vcc at 2.375 V.
xrd_top vcc vbias gnd rppd w=0.5u l=18.2u      $ 9.6 kohm
xrd_bot vbias gnd gnd rppd w=0.5u l=27.4u      $ 14.4 kohm
xcb vbias gnd cap_cmim w=30u l=30u             $ 1.35 pF, pole near 20 MHz

* tail and tail capacitor
xq_tail emit tbase temit gnd npn13G2 Nx=3      $ 1.76 mA per emitter at typical
xre_tail temit gnd gnd rppd w=10u l=1.46u      $ 45 ohm, 0.24 V at 5.3 mA
xc_tail emit gnd cap_cmim w=26u l=26u          $ 1 pF

* bias mirror from ib
* ib is ptat's flat current tilted a little toward PTAT. At the operating point the tail runs
* 4.1 mA at ss and -40 C, 4.7 mA at ss and 125 C, 5.5 mA at ff and -40 C and 7.1 mA at ff and
* 125 C. The tilt keeps the loop gain above 3 at ss and 125 C, and the clamp below takes from
* the pair what the swing does not need.
xq_ref ib ib remit gnd npn13G2 Nx=1
xre_ref remit gnd gnd rppd w=0.5u l=3.71u      $ 2.07 kohm, 0.37 V at 179 uA
xrf ib tbase gnd rppd w=0.5u l=1.67u           $ 1 kohm
xcf tbase gnd cap_cmim w=57.7u l=57.7u         $ 5 pF, keeps the 32 MHz pole of the mirror noise filter

* amplitude detector on a tap of the tank
* The tap sits nine tenths of two Vbe above temit, so the threshold follows the detectors' and
* the clamp's own Vbe and the tail's drop, and not vcc. A detector on the pair's bases would
* ride on vbias, which follows vcc, and the swing would then move with the supply.
xcd_p tp det_p cap_cmim w=6.3u l=6.3u           $ 60 fF
xcd_n tn det_n cap_cmim w=6.3u l=6.3u
xcds_p det_p gnd cap_cmim w=2.5u l=2.5u         $ 10 fF, with the base sets a tap near 0.8
xcds_n det_n gnd cap_cmim w=2.5u l=2.5u
xrdet_p vdet det_p gnd rppd w=0.5u l=38.3u      $ 20 kohm
xrdet_n vdet det_n gnd rppd w=0.5u l=38.3u
xq_peak_p vcc det_p peak gnd npn13G2 Nx=1
xq_peak_n vcc det_n peak gnd npn13G2 Nx=1
xr_peak peak gnd gnd rppd w=0.5u l=15.1u        $ 8 kohm, about 100 uA
xc_peak peak gnd cap_cmim w=8u l=8u             $ 100 fF, holds the peak over a half cycle

* detector bias
xr_stack vcc stack_top gnd rppd w=0.5u l=17u    $ 9 kohm, about 70 uA
xq_stack_a stack_top stack_top stack_mid gnd npn13G2 Nx=1
xq_stack_b stack_mid stack_mid temit gnd npn13G2 Nx=1
xr_vdet_top stack_top vdet gnd rppd w=0.5u l=4u    $ 2.2 kohm, sets the threshold
xr_vdet_bot vdet temit gnd rppd w=0.5u l=38.3u     $ 20 kohm
xc_vdet vdet gnd cap_cmim w=18u l=18u           $ 0.5 pF

* amplitude clamp
* Above about 1 V peak differential the clamp pushes current into the tail's degeneration,
* which takes it from the pair. It has no path back to the common emitter, so the core has no
* second state in which the clamp carries the whole tail.
xq_clamp clamp_collector peak clamp_emitter gnd npn13G2 Nx=8   $ low re for loop gain
xq_clamp_drop vcc vcc clamp_collector gnd npn13G2 Nx=8  $ a Vbe off the clamp's collector keeps its Vce under 2.4 V at 2.625 V
xr_clamp_bleed clamp_collector gnd gnd rppd w=0.5u l=76.7u  $ 40 kohm, holds the drop when the clamp is off
xm_clamp clamp_emitter vco_en temit gnd sg13_lv_nmos w=200u l=0.13u ng=19 as=35.79p ad=35.79p ps=217.9u pd=217.9u  $ about 4 ohm on, open when disabled

* enable
xinv en_b vco_en vdd gnd sg13g2_inv_1
xm_off tbase en_b gnd gnd sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ pulls the tail base down when disabled

* wire loads
cw_tp tp gnd 1f
cw_tn tn gnd 1f
cw_base_p base_p gnd 1.5f
cw_base_n base_n gnd 1.5f
cw_emit emit gnd 2f
cw_vbias vbias gnd 2.5f
cw_ib ib gnd 1.5f
cw_remit remit gnd 1f
cw_tbase tbase gnd 2f
cw_temit temit gnd 1f
cw_det_p det_p gnd 1f
cw_det_n det_n gnd 1f
cw_peak peak gnd 2f
cw_vdet vdet gnd 1.5f
cw_stack_top stack_top gnd 1f
cw_stack_mid stack_mid gnd 1f
cw_clamp_collector clamp_collector gnd 1.5f
cw_clamp_emitter clamp_emitter gnd 2f
cw_vco_en vco_en gnd 0.5f
cw_en_b en_b gnd 1f

.ends vco_core
