* div_chain: vco_buffer, D1 with I/Q buffers and D2 to D5 from a 10 GHz tank
.param fvco=10e9
.include header.spice
.include cells.spice

* supplies, one per block
* Each ib source hangs from its own block supply, so a block current includes its 100 uA.
vbuf vcc_buf 0 {vcc}
vd1 vcc_d1 0 {vcc}
vd2 vcc_d2 0 {vcc}
vd3 vcc_d3 0 {vcc}
vd4 vcc_d4 0 {vcc}
vd5 vcc_d5 0 {vcc}
vload vcc_load 0 {vcc}

* tank stand-in
* The sine starts at zero differential from the DC point, and the 20 ohm
* series resistor stands for the tank impedance seen by the buffer.
vtp tank_p 0 sin({vcc} 0.5 {fvco} 0 0 0)
vtn tank_n 0 sin({vcc} 0.5 {fvco} 0 0 180)
rtp tank_p tp 20
rtn tank_n tn 20

* bias, 100 uA per block
ibbuf vcc_buf ib_buf 100u
ibd1 vcc_d1 ib_d1 100u
ibd2 vcc_d2 ib_d2 100u
ibd3 vcc_d3 ib_d3 100u
ibd4 vcc_d4 ib_d4 100u
ibd5 vcc_d5 ib_d5 100u

* chain
xbuf tp tn ckp ckn ib_buf vcc_buf 0 vco_buffer
xd1 ckp ckn ip in qp qn d2p d2n ib_d1 vcc_d1 0 div2_iq
xd2 d2p d2n d3p d3n d2mp d2mn ib_d2 vcc_d2 0 div2 nx=4
xd3 d3p d3n d4p d4n d3mp d3mn ib_d3 vcc_d3 0 div2 nx=3
xd4 d4p d4n d5p d5n d4mp d4mn ib_d4 vcc_d4 0 div2 nx=2
xd5 d5p d5n fbp fbn d5mp d5mn ib_d5 vcc_d5 0 div2 nx=2

* routing between blocks
crckp ckp 0 5f
crckn ckn 0 5f
crd2p d2p 0 5f
crd2n d2n 0 5f
crd3p d3p 0 5f
crd3n d3n 0 5f
crd4p d4p 0 5f
crd4n d4n 0 5f
crd5p d5p 0 5f
crd5n d5n 0 5f
crfbp fbp 0 5f
crfbn fbn 0 5f

* I and Q loads
clip ip 0 100f
clin in 0 100f
clqp qp 0 100f
clqn qn 0 100f

* D5 load, sampler data pair and converter input pair
* Two biased npn13G2 bases and 10 fF stand in for bbpd and cml2cmos on each side.
xlp1 vcc_load fbp lep1 0 npn13G2 Nx=1
xlp2 vcc_load fbp lep2 0 npn13G2 Nx=1
xln1 vcc_load fbn len1 0 npn13G2 Nx=1
xln2 vcc_load fbn len2 0 npn13G2 Nx=1
ilp1 lep1 0 200u
ilp2 lep2 0 200u
iln1 len1 0 200u
iln2 len2 0 200u
clfbp fbp 0 10f
clfbn fbn 0 10f

.options method=trap noinit

.control
set wr_singlescale

* I/Q at 0.5 ps maximum step
tran 0.5p 8n 0 0.5p
rusage trantime traniter
let vdi = v(ip) - v(in)
let vdq = v(qp) - v(qn)
let vdk = v(ckp) - v(ckn)

* clock duty error at the D1 input, worst of eight cycles
let kerr = 0
let k = 1
repeat 8
  let tkr = -1
  let tkf = -1
  let tkr2 = -1
  meas tran tkr when vdk=0 rise=$&k td=6n
  meas tran tkf when vdk=0 fall=1 td=tkr
  meas tran tkr2 when vdk=0 rise=1 td=tkf
  if tkr < 0 or tkf < 0 or tkr2 < 0
    echo clock crossing missing
    quit 1
  end
  let e = (tkf - tkr) - (tkr2 - tkr) / 2
  if abs(e) > abs(kerr)
    let kerr = e
  end
  let k = k + 1
end

* quadrature and duty, four 5 GHz cycles
let qerr = 0
let dmin = 100
let dmax = 0
let k = 1
repeat 4
  let tir = -1
  let tif = -1
  let tir2 = -1
  let tqr = -1
  let tqf = -1
  let tqr2 = -1
  meas tran tir when vdi=0 rise=$&k td=6n
  meas tran tif when vdi=0 fall=1 td=tir
  meas tran tir2 when vdi=0 rise=1 td=tif
  meas tran tqr when vdq=0 rise=1 td=tir
  meas tran tqf when vdq=0 fall=1 td=tqr
  meas tran tqr2 when vdq=0 rise=1 td=tqf
  if tir < 0 or tif < 0 or tir2 < 0 or tqr < 0 or tqf < 0 or tqr2 < 0
    echo I or Q crossing missing
    quit 1
  end
  let period = tir2 - tir
  let er = (tqr - tir) / period * 360 - 90
  let ef = (tqf - tif) / period * 360 - 90
  if abs(er) > abs(qerr)
    let qerr = er
  end
  if abs(ef) > abs(qerr)
    let qerr = ef
  end
  let di = (tif - tir) / period * 100
  let dq = (tqf - tqr) / (tqr2 - tqr) * 100
  let dmin = min(dmin, min(di, dq))
  let dmax = max(dmax, max(di, dq))
  let k = k + 1
end

* I and Q swing
meas tran ipmax max v(ip) from=6n to=8n
meas tran ipmin min v(ip) from=6n to=8n
meas tran qpmax max v(qp) from=6n to=8n
meas tran qpmin min v(qp) from=6n to=8n

let clock_duty_error_ps = kerr * 1e12
let quad_error_deg = qerr
let duty_min_pct = dmin
let duty_max_pct = dmax
let i_swing = ipmax - ipmin
let q_swing = qpmax - qpmin
print clock_duty_error_ps quad_error_deg duty_min_pct duty_max_pct i_swing q_swing

* whole chain at 2 ps maximum step
reset
tran 2p 24n 0 2p
rusage trantime traniter
meas tran fbmax max v(fbp) from=14n to=24n
meas tran fbmin min v(fbp) from=14n to=24n
meas tran fbnmax max v(fbn) from=14n to=24n
meas tran fbnmin min v(fbn) from=14n to=24n
meas tran tf1 when v(fbp)=v(fbn) rise=2 td=10n
meas tran tf2 when v(fbp)=v(fbn) rise=3 td=10n
let ffb_mhz = 1e-6 / (tf2 - tf1)
meas tran ibuf avg i(vbuf) from=14n to=24n
meas tran id1 avg i(vd1) from=14n to=24n
meas tran id2 avg i(vd2) from=14n to=24n
meas tran id3 avg i(vd3) from=14n to=24n
meas tran id4 avg i(vd4) from=14n to=24n
meas tran id5 avg i(vd5) from=14n to=24n
let fb_swing = fbmax - fbmin
print ffb_mhz fbmax fbmin fb_swing fbnmax fbnmin
let i_buf_ma = -ibuf * 1e3
let i_d1_ma = -id1 * 1e3
let i_d2_ma = -id2 * 1e3
let i_d3_ma = -id3 * 1e3
let i_d4_ma = -id4 * 1e3
let i_d5_ma = -id5 * 1e3
print i_buf_ma i_d1_ma i_d2_ma i_d3_ma i_d4_ma i_d5_ma
.endc
.end
