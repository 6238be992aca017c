* vco_buffer: tank to D1 clock, followers and one CML stage
.subckt vco_buffer tp tn op on ib vcc gnd

* bias mirror, 100 uA reference
xqref ib ib eref gnd npn13G2 Nx=1                     ; one emitter at 100 uA
xrref eref gnd gnd rppd w=1u l=5.5u                   ; 0.15 V at 100 uA
xcib ib gnd cap_cmim w=26u l=26u                      ; 1 pF, steadies the tail currents

* follower bases on a tap of the tank
* A base on the tank itself would take the base-collector junction 0.5 to 0.9 V forward on
* every peak, since the collectors can go no higher than vcc. The tap passes about half the
* swing, and the bases sit 0.15 V below vcc.
xctp tp bp cap_cmim w=3.6u l=3.6u                ; 20 fF
xctn tn bn cap_cmim w=3.6u l=3.6u
xcsp bp gnd cap_cmim w=2.5u l=2.5u                   ; 10 fF, with the base sets the tap
xcsn bn gnd cap_cmim w=2.5u l=2.5u
xrbp vbase bp gnd rppd w=0.5u l=19u                  ; 10 kohm, corner near 0.5 GHz
xrbn vbase bn gnd rppd w=0.5u l=19u
xrvt vcc vbase gnd rppd w=0.5u l=2.19u               ; 1.28 kohm
xrvb vbase gnd gnd rppd w=0.5u l=38.3u               ; 20 kohm, vbase at 0.94 vcc
xcvb vbase gnd cap_cmim w=18u l=18u                  ; 0.5 pF

* followers
xqfp vcc bp fp gnd npn13G2 Nx=1                       ; smallest base load on the tank
xqfn vcc bn fn gnd npn13G2 Nx=1                       ; smallest base load on the tank
xqsp fp ib esp gnd npn13G2 Nx=2                       ; 0.7 mA sink
xqsn fn ib esn gnd npn13G2 Nx=2                       ; 0.7 mA sink
xrsp esp gnd gnd rppd w=2u l=0.875u                   ; sets 0.7 mA
xrsn esn gnd gnd rppd w=2u l=0.875u                   ; sets 0.7 mA

* limiting stage
xqap on fp tail gnd npn13G2 Nx=1                      ; 1.5 mA near peak ft
xqan op fn tail gnd npn13G2 Nx=1                      ; 1.5 mA near peak ft
xqtail tail ib etail gnd npn13G2 Nx=4                 ; 1.5 mA tail
xrtail etail gnd gnd rppd w=4u l=0.733u               ; sets 1.5 mA
xrlp vcc op gnd rppd w=2u l=1.75u                     ; 0.4 V swing at 1.5 mA
xrln vcc on gnd rppd w=2u l=1.75u                     ; 0.4 V swing at 1.5 mA

* wire loads
cw_tp tp gnd 0.5f
cw_tn tn gnd 0.5f
cw_bp bp gnd 1f
cw_bn bn gnd 1f
cw_vbase vbase gnd 1.5f
cw_fp fp gnd 1.5f
cw_fn fn gnd 1.5f
cw_op op gnd 1.0f
cw_on on gnd 1.0f
cw_tail tail gnd 1.5f
cw_ib ib gnd 3.0f
cw_eref eref gnd 1.0f
cw_esp esp gnd 1.0f
cw_esn esn gnd 1.0f
cw_etail etail gnd 1.0f

.ends vco_buffer
