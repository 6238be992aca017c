* Oscillator core, cross-coupled npn13G2 pair
.subckt vco_core tp tn ib vco_en vcc vdd gnd

* switching pair
xq_p tp base_p emit gnd npn13G2 Nx=6           $ class-B peaks reach 21 mA at fast process and 125 C, 3.45 mA per emitter
xq_n tn base_n emit gnd npn13G2 Nx=6

* base coupling
xcc_p tn base_p cap_cmim w=13.9u l=13.9u      $ 292 fF, scaled with the six-emitter pair
xcc_n tp base_n cap_cmim w=13.9u l=13.9u
xrb_p base_p vbias gnd rppd w=0.5u l=7.5u      $ 4 kohm, keeps the base node Q high
xrb_n base_n vbias gnd rppd w=0.5u l=7.5u

* base bias, 1.7 V filtered
xrd_top vcc vbias gnd rppd w=0.5u l=15u        $ 8 kohm
xrd_bot vbias gnd gnd rppd w=0.5u l=32u        $ 17 kohm
xcb vbias gnd cap_cmim w=30u l=30u             $ 1.35 pF, pole near 20 MHz

* tail and tail capacitor
xq_tail emit tbase temit gnd npn13G2 Nx=3      $ 1.6 mA per emitter
xre_tail temit gnd gnd rppd w=10u l=1.15u      $ 37 ohm, sets 4.9 mA at typical, 4.6 to 4.8 mA at slow and fast
xc_tail emit gnd cap_cmim w=26u l=26u          $ 1 pF

* bias mirror from ib
xq_ref ib ib remit gnd npn13G2 Nx=1
xre_ref remit gnd gnd rppd w=0.5u l=6.54u      $ 3.5 kohm, 0.35 V drop
xrf ib tbase gnd rppd w=0.5u l=1.67u           $ 1 kohm, the tail base current drops about 25 mV at slow
xcf tbase gnd cap_cmim w=57.7u l=57.7u         $ 5 pF, keeps the 32 MHz pole of the mirror noise filter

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
cw_vco_en vco_en gnd 0.5f
cw_en_b en_b gnd 1f

.ends vco_core
