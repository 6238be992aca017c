* Coarse capacitor bank, 7-bit binary
.subckt bank_coarse tp tn c0 c1 c2 c3 c4 c5 c6 vdd gnd

* off-state bias at half vdd
* Off switches sit at vdd/2 so that the tank swing on their terminals stays inside 0 to 1.32 V.
xrm_top vdd vmid gnd rppd w=0.5u l=115u      $ 60 kohm, 10 uA
xrm_bot vmid gnd gnd rppd w=0.5u l=115u
xcm vmid gnd cap_cmim w=18u l=18u             $ 0.5 pF

* fixed tank capacitance, sets the top of the range
xcfix tp tn cap_cmim w=7.4u l=7.4u        $ 83 fF differential

* bit 0
xc0_p tp a0 cap_cmim w=2.29u l=2.29u    $ 8.3 fF, LSB after the off-state loss
xc0_n tn b0 cap_cmim w=2.29u l=2.29u
xs0 a0 c0 b0 gnd sg13_lv_nmos w=6.6u l=0.13u ng=3 as=1.496p ad=1.496p ps=10.16u pd=10.16u  $ 0.8 um per fF, Q 40 on
xrb0_p a0 x0 gnd rppd w=0.5u l=38.3u    $ 20 kohm, light load on the off node
xrb0_n b0 x0 gnd rppd w=0.5u l=38.3u
xmu0 x0 c0 vmid vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ DC only, minimum
xmd0 x0 c0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 1
xc1_p tp a1 cap_cmim w=3.10u l=3.10u    $ 14.9 fF, 2 LSB after the off-state loss
xc1_n tn b1 cap_cmim w=3.10u l=3.10u
xs1 a1 c1 b1 gnd sg13_lv_nmos w=11.94u l=0.13u ng=3 as=2.706p ad=2.706p ps=17.28u pd=17.28u  $ 0.8 um per fF, Q 40 on
xrb1_p a1 x1 gnd rppd w=0.5u l=38.3u
xrb1_n b1 x1 gnd rppd w=0.5u l=38.3u
xmu1 x1 c1 vmid vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmd1 x1 c1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 2
xc2_p tp a2 cap_cmim w=4.22u l=4.22u    $ 27.4 fF, 4 LSB after the off-state loss
xc2_n tn b2 cap_cmim w=4.22u l=4.22u
xs2 a2 c2 b2 gnd sg13_lv_nmos w=21.9u l=0.13u ng=5 as=4.468p ad=4.468p ps=28.32u pd=28.32u  $ 0.8 um per fF, Q 40 on
xrb2_p a2 x2 gnd rppd w=0.5u l=38.3u
xrb2_n b2 x2 gnd rppd w=0.5u l=38.3u
xmu2 x2 c2 vmid vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmd2 x2 c2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 3
xc3_p tp a3 cap_cmim w=5.83u l=5.83u    $ 51.9 fF, 8 LSB after the off-state loss
xc3_n tn b3 cap_cmim w=5.83u l=5.83u
xs3 a3 c3 b3 gnd sg13_lv_nmos w=41.58u l=0.13u ng=9 as=7.854p ad=7.854p ps=49.6u pd=49.6u  $ 0.8 um per fF, Q 40 on
xrb3_p a3 x3 gnd rppd w=0.5u l=38.3u
xrb3_n b3 x3 gnd rppd w=0.5u l=38.3u
xmu3 x3 c3 vmid vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmd3 x3 c3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 4
xc4_p tp a4 cap_cmim w=8.14u l=8.14u    $ 100.8 fF, 16 LSB after the off-state loss
xc4_n tn b4 cap_cmim w=8.14u l=8.14u
xs4 a4 c4 b4 gnd sg13_lv_nmos w=80.55u l=0.13u ng=15 as=14.61p ad=14.61p ps=91.36u pd=91.36u  $ 0.8 um per fF, Q 40 on
xrb4_p a4 x4 gnd rppd w=0.5u l=38.3u
xrb4_n b4 x4 gnd rppd w=0.5u l=38.3u
xmu4 x4 c4 vmid vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmd4 x4 c4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 5
xc5_p tp a5 cap_cmim w=11.44u l=11.44u    $ 198.0 fF, 32 LSB after the off-state loss
xc5_n tn b5 cap_cmim w=11.44u l=11.44u
xs5 a5 c5 b5 gnd sg13_lv_nmos w=158.3u l=0.13u ng=29 as=27.85p ad=27.85p ps=174u pd=174u  $ 0.8 um per fF, Q 40 on
xrb5_p a5 x5 gnd rppd w=0.5u l=38.3u
xrb5_n b5 x5 gnd rppd w=0.5u l=38.3u
xmu5 x5 c5 vmid vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmd5 x5 c5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* bit 6
xc6_p tp a6 cap_cmim w=16.12u l=16.12u    $ 392.4 fF, 64 LSB after the off-state loss
xc6_n tn b6 cap_cmim w=16.12u l=16.12u
xs6 a6 c6 b6 gnd sg13_lv_nmos w=313.9u l=0.13u ng=59 as=54.26p ad=54.26p ps=339.6u pd=339.6u  $ 0.8 um per fF, Q 40 on
xrb6_p a6 x6 gnd rppd w=0.5u l=38.3u
xrb6_n b6 x6 gnd rppd w=0.5u l=38.3u
xmu6 x6 c6 vmid vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmd6 x6 c6 gnd gnd sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* wire loads
cw_tp tp gnd 4f
cw_tn tn gnd 4f
cw_vmid vmid gnd 5f
cw_a0 a0 gnd 1.5f
cw_b0 b0 gnd 1.5f
cw_x0 x0 gnd 2f
cw_c0 c0 gnd 1.5f
cw_a1 a1 gnd 1.5f
cw_b1 b1 gnd 1.5f
cw_x1 x1 gnd 2f
cw_c1 c1 gnd 1.5f
cw_a2 a2 gnd 1.5f
cw_b2 b2 gnd 1.5f
cw_x2 x2 gnd 2f
cw_c2 c2 gnd 1.5f
cw_a3 a3 gnd 1.5f
cw_b3 b3 gnd 1.5f
cw_x3 x3 gnd 2f
cw_c3 c3 gnd 1.5f
cw_a4 a4 gnd 1.5f
cw_b4 b4 gnd 1.5f
cw_x4 x4 gnd 2f
cw_c4 c4 gnd 1.5f
cw_a5 a5 gnd 1.5f
cw_b5 b5 gnd 1.5f
cw_x5 x5 gnd 2f
cw_c5 c5 gnd 1.5f
cw_a6 a6 gnd 1.5f
cw_b6 b6 gnd 1.5f
cw_x6 x6 gnd 2f
cw_c6 c6 gnd 1.5f

.ends bank_coarse
