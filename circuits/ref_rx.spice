* ref_rx: CML receiver for the 312.5 MHz reference
.subckt ref_rx refp refn op on ib vcc gnd

* bias
xqbias ib ib ebias gnd npn13G2 Nx=1                 ; unit diode for 100 uA
xrbias ebias gnd gnd rppd w=0.5u l=3.66u            ; 2 k, lifts ib to about 1 V
xqtail tail ib etail gnd npn13G2 Nx=6               ; 6x mirror, 600 uA tail for two sampler clocks
xrtail etail gnd gnd rppd w=3u l=3.63u              ; 333 ohm, a sixth of the bias resistor

* input pair
xqinp on refp tail gnd npn13G2 Nx=1                 ; 600 uA peak, well below 3.5 mA
xqinn op refn tail gnd npn13G2 Nx=1                 ; matched to xqinp

* loads
xrloadp vcc op gnd rppd w=1.5u l=3.65u              ; 667 ohm for 0.4 V swing
xrloadn vcc on gnd rppd w=1.5u l=3.65u              ; 667 ohm for 0.4 V swing

* wire load
cw_ib ib gnd 1.5f
cw_ebias ebias gnd 1f
cw_tail tail gnd 1.5f
cw_etail etail gnd 1f
cw_refp refp gnd 0.5f
cw_refn refn gnd 0.5f
cw_op op gnd 1f
cw_on on gnd 1f
.ends ref_rx
