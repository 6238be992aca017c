* Fine capacitor bank, 80 unary cells behind a series divider
.subckt bank_fine tp tn f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20
+ f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44
+ f45 f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63 f64 f65 f66 f67 f68
+ f69 f70 f71 f72 f73 f74 f75 f76 f77 f78 f79 vdd gnd

* series divider
* The shunt capacitors hold the divider node near 0.4 pF a side, so the cells' own 49 fF
* of travel bends the step by only about 1.5 % from code 0 to 80.
xcs_p tp fp cap_cmim w=27.2u l=27.2u            $ 1.11 pF, steps of 1.1 to 1.3 MHz in use at typical
xcs_n tn fn cap_cmim w=27.2u l=27.2u
xch_p fp gnd cap_cmim w=12u l=12u               $ 218 fF shunt
xch_n fn gnd cap_cmim w=12u l=12u
xrf_p fp gnd gnd rppd w=0.5u l=38.3u             $ 20 kohm, DC level of the divider node
xrf_n fn gnd gnd rppd w=0.5u l=38.3u

* switch bias, vdd/3
xrsd_top vdd vsd gnd rppd w=0.5u l=154u          $ 80 kohm
xrsd_bot vsd gnd gnd rppd w=0.5u l=77u           $ 40 kohm, 10 uA
xcsd vsd gnd cap_cmim w=18u l=18u                 $ 0.5 pF

* cells
xcell0 fp fn f0 vsd gnd fine_cell
xcell1 fp fn f1 vsd gnd fine_cell
xcell2 fp fn f2 vsd gnd fine_cell
xcell3 fp fn f3 vsd gnd fine_cell
xcell4 fp fn f4 vsd gnd fine_cell
xcell5 fp fn f5 vsd gnd fine_cell
xcell6 fp fn f6 vsd gnd fine_cell
xcell7 fp fn f7 vsd gnd fine_cell
xcell8 fp fn f8 vsd gnd fine_cell
xcell9 fp fn f9 vsd gnd fine_cell
xcell10 fp fn f10 vsd gnd fine_cell
xcell11 fp fn f11 vsd gnd fine_cell
xcell12 fp fn f12 vsd gnd fine_cell
xcell13 fp fn f13 vsd gnd fine_cell
xcell14 fp fn f14 vsd gnd fine_cell
xcell15 fp fn f15 vsd gnd fine_cell
xcell16 fp fn f16 vsd gnd fine_cell
xcell17 fp fn f17 vsd gnd fine_cell
xcell18 fp fn f18 vsd gnd fine_cell
xcell19 fp fn f19 vsd gnd fine_cell
xcell20 fp fn f20 vsd gnd fine_cell
xcell21 fp fn f21 vsd gnd fine_cell
xcell22 fp fn f22 vsd gnd fine_cell
xcell23 fp fn f23 vsd gnd fine_cell
xcell24 fp fn f24 vsd gnd fine_cell
xcell25 fp fn f25 vsd gnd fine_cell
xcell26 fp fn f26 vsd gnd fine_cell
xcell27 fp fn f27 vsd gnd fine_cell
xcell28 fp fn f28 vsd gnd fine_cell
xcell29 fp fn f29 vsd gnd fine_cell
xcell30 fp fn f30 vsd gnd fine_cell
xcell31 fp fn f31 vsd gnd fine_cell
xcell32 fp fn f32 vsd gnd fine_cell
xcell33 fp fn f33 vsd gnd fine_cell
xcell34 fp fn f34 vsd gnd fine_cell
xcell35 fp fn f35 vsd gnd fine_cell
xcell36 fp fn f36 vsd gnd fine_cell
xcell37 fp fn f37 vsd gnd fine_cell
xcell38 fp fn f38 vsd gnd fine_cell
xcell39 fp fn f39 vsd gnd fine_cell
xcell40 fp fn f40 vsd gnd fine_cell
xcell41 fp fn f41 vsd gnd fine_cell
xcell42 fp fn f42 vsd gnd fine_cell
xcell43 fp fn f43 vsd gnd fine_cell
xcell44 fp fn f44 vsd gnd fine_cell
xcell45 fp fn f45 vsd gnd fine_cell
xcell46 fp fn f46 vsd gnd fine_cell
xcell47 fp fn f47 vsd gnd fine_cell
xcell48 fp fn f48 vsd gnd fine_cell
xcell49 fp fn f49 vsd gnd fine_cell
xcell50 fp fn f50 vsd gnd fine_cell
xcell51 fp fn f51 vsd gnd fine_cell
xcell52 fp fn f52 vsd gnd fine_cell
xcell53 fp fn f53 vsd gnd fine_cell
xcell54 fp fn f54 vsd gnd fine_cell
xcell55 fp fn f55 vsd gnd fine_cell
xcell56 fp fn f56 vsd gnd fine_cell
xcell57 fp fn f57 vsd gnd fine_cell
xcell58 fp fn f58 vsd gnd fine_cell
xcell59 fp fn f59 vsd gnd fine_cell
xcell60 fp fn f60 vsd gnd fine_cell
xcell61 fp fn f61 vsd gnd fine_cell
xcell62 fp fn f62 vsd gnd fine_cell
xcell63 fp fn f63 vsd gnd fine_cell
xcell64 fp fn f64 vsd gnd fine_cell
xcell65 fp fn f65 vsd gnd fine_cell
xcell66 fp fn f66 vsd gnd fine_cell
xcell67 fp fn f67 vsd gnd fine_cell
xcell68 fp fn f68 vsd gnd fine_cell
xcell69 fp fn f69 vsd gnd fine_cell
xcell70 fp fn f70 vsd gnd fine_cell
xcell71 fp fn f71 vsd gnd fine_cell
xcell72 fp fn f72 vsd gnd fine_cell
xcell73 fp fn f73 vsd gnd fine_cell
xcell74 fp fn f74 vsd gnd fine_cell
xcell75 fp fn f75 vsd gnd fine_cell
xcell76 fp fn f76 vsd gnd fine_cell
xcell77 fp fn f77 vsd gnd fine_cell
xcell78 fp fn f78 vsd gnd fine_cell
xcell79 fp fn f79 vsd gnd fine_cell

* wire loads
cw_tp tp gnd 0.5f
cw_tn tn gnd 0.5f
cw_fp fp gnd 1.5f
cw_fn fn gnd 1.5f
cw_vsd vsd gnd 1.5f

.ends bank_fine
