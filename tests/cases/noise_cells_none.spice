* no fine bank
.subckt bank_coarse tp tn c0 c1 c2 c3 c4 c5 c6 vdd gnd
.ends bank_coarse
