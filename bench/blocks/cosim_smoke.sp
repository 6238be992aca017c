pll_ctrl co-simulation smoke test

* The run folder holds pll_ctrl_dig.spice and pll_ctrl_cosim.vvp. The register writes are written
* into writes.hex by the control block before the logic starts: FINE = 33.25 eight times, which
* leaves a gap of about 300 ns before the integral path is enabled, then CTRL = enable + pfd_en.

.param vdd=1.2 vcc=2.5
.param tbb1=1002.9n tbb0=2641.3n

vvdd vdd 0 {vdd}

* Ideal 312.5 MHz clocks and reset
vref clk_ref 0 pulse(0 {vdd} 1n 30p 30p 1.57n 3.2n)
vfb clk_fb 0 pulse(0 {vdd} 1n 30p 30p 1.57n 3.2n)
vrst rst_n 0 pwl(0 0 5n 0 5.03n {vdd})

* bb toggling, then held at 1, then held at 0
* Toggling every reference cycle gives two 1s in every group of four, so the accumulator must hold.
vtoggle bb_toggle 0 pulse(0 {vdd} 1.3n 30p 30p 3.17n 6.4n)
bbb bb 0 v = time < tbb1 ? v(bb_toggle) : (time < tbb0 ? vdd : 0)

* The smoke test runs in manual mode, where the window rule is idle.
vwin win 0 {vdd}

xdig clk_ref clk_fb bb win rst_n clk_ctrl pfd_en bias_en vco_en locked lol
+ c0 c1 c2 c3 c4 c5 c6
+ f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23
+ f24 f25 f26 f27 f28 f29 f30 f31 f32 f33 f34 f35 f36 f37 f38 f39 f40 f41 f42 f43 f44 f45
+ f46 f47 f48 f49 f50 f51 f52 f53 f54 f55 f56 f57 f58 f59 f60 f61 f62 f63
+ f64 f65 f66 f67 f68 f69 f70 f71 f72 f73 f74 f75 f76 f77 f78 f79
+ wdone vdd 0 pll_ctrl_dig

* Fine count and coarse code
bnfine nfine 0 v = (
+ v(f0) + v(f1) + v(f2) + v(f3) + v(f4) + v(f5) + v(f6) + v(f7) + v(f8) + v(f9) + v(f10) + 
+ v(f11) + v(f12) + v(f13) + v(f14) + v(f15) + v(f16) + v(f17) + v(f18) + v(f19) + v(f20) + 
+ v(f21) + v(f22) + v(f23) + v(f24) + v(f25) + v(f26) + v(f27) + v(f28) + v(f29) + v(f30) + 
+ v(f31) + v(f32) + v(f33) + v(f34) + v(f35) + v(f36) + v(f37) + v(f38) + v(f39) + v(f40) + 
+ v(f41) + v(f42) + v(f43) + v(f44) + v(f45) + v(f46) + v(f47) + v(f48) + v(f49) + v(f50) + 
+ v(f51) + v(f52) + v(f53) + v(f54) + v(f55) + v(f56) + v(f57) + v(f58) + v(f59) + v(f60) + 
+ v(f61) + v(f62) + v(f63) + v(f64) + v(f65) + v(f66) + v(f67) + v(f68) + v(f69) + v(f70) +
+ v(f71) + v(f72) + v(f73) + v(f74) + v(f75) + v(f76) + v(f77) + v(f78) + v(f79)
+ ) / vdd
bcoarse ncoarse 0 v = (v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6)) / vdd

.include pll_ctrl_dig.spice

.control
echo 022140 > writes.hex
echo 022140 >> writes.hex
echo 022140 >> writes.hex
echo 022140 >> writes.hex
echo 022140 >> writes.hex
echo 022140 >> writes.hex
echo 022140 >> writes.hex
echo 022140 >> writes.hex
echo 000009 >> writes.hex

tran 20p 5918.1n

* Timing
let failures = 0
let t_clk1 = -1
let t_clk2 = -1
let t_bias = -1
let t_vco = -1
let t_pfd = -1
meas tran t_clk1 when v(clk_ctrl)=0.6 rise=1
meas tran t_clk2 when v(clk_ctrl)=0.6 rise=2
meas tran t_bias when v(bias_en)=0.6 rise=1
meas tran t_vco when v(vco_en)=0.6 rise=1
meas tran t_pfd when v(pfd_en)=0.6 rise=1
let clk_ctrl_ns = (t_clk2 - t_clk1) * 1e9
echo "clk_ctrl_period_ns = $&clk_ctrl_ns"
if abs(clk_ctrl_ns - 12.8) > 0.05
  echo "FAIL clk_ctrl is not clk_ref / 4"
  let failures = failures + 1
end
if t_clk1 < 0 or t_clk1 > t_bias
  echo "FAIL clk_ctrl does not run before bias_en"
  let failures = failures + 1
end
* The internal reset holds for 16 clk_ref edges after rst_n rises at 5 ns.
if t_bias < 56n or t_bias > 200n
  echo "FAIL bias_en out of its window"
  let failures = failures + 1
end
if t_vco < t_bias
  echo "FAIL vco_en before bias_en"
  let failures = failures + 1
end
if t_pfd < t_bias
  echo "FAIL pfd_en before the register write"
  let failures = failures + 1
end

* Coarse code and fine count
let coarse_code = -1
let fine_hold = -1
let fine_toggle = -1
let fine_high = -1
let fine_low = -1
meas tran coarse_code avg v(ncoarse) from=150n to=250n
meas tran fine_hold avg v(nfine) from=150n to=354.8n
meas tran fine_toggle avg v(nfine) from=542.1n to=951.7n
meas tran fine_high avg v(nfine) from=2231.7n to=2641.3n
meas tran fine_low avg v(nfine) from=5508.5n to=5918.1n
echo "coarse_code = $&coarse_code"
echo "fine_hold = $&fine_hold"
echo "fine_toggle = $&fine_toggle"
echo "fine_high = $&fine_high"
echo "fine_low = $&fine_low"
if abs(coarse_code - 64) > 0.01
  echo "FAIL coarse code is not 64"
  let failures = failures + 1
end
* Sixteen cycles hold whole periods of the 0.25 pattern, so the mean is exact.
if abs(fine_hold - 33.25) > 0.01
  echo "FAIL fine count does not dither around 33.25"
  let failures = failures + 1
end
if abs(fine_toggle - 33.25) > 0.04
  echo "FAIL balanced decisions moved the accumulator"
  let failures = failures + 1
end
* 2^-12 of a step per decision, four decisions a cycle. The means are taken over the last 32
* cycles of 128 with bb = 1 and of 256 with bb = 0.
if abs(fine_high - 33.359) > 0.045
  echo "FAIL accumulator did not rise for bb = 1"
  let failures = failures + 1
end
if abs(fine_low - 33.141) > 0.045
  echo "FAIL accumulator did not fall for bb = 0"
  let failures = failures + 1
end

echo "failures = $&failures"
if failures = 0
  echo "PASS cosim_smoke"
end
quit
.endc

.end
