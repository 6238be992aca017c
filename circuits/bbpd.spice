* bbpd: CML master-slave sampler of the divided clock
.subckt bbpd dp dn ckp ckn qp qn ib vcc gnd

* bias
xqbias ib ib ebias gnd npn13G2 Nx=1                 ; unit diode for 100 uA
xrbias ebias gnd gnd rppd w=0.5u l=3.66u            ; 2 k, lifts ib to about 1 V

* clock replica
* The reference passes through a copy of the master latch held transparent, with the same
* tail and pair and a dummy of the idle regenerative pair. Its delay then follows the
* master's data-to-output delay over corners, and its smaller load centres the decision.
* The dummies have base on emitter, so that no node of the copy is left floating.
xqtailc tailc ib etailc gnd npn13G2 Nx=3            ; 3x mirror, 300 uA as the master
xretailc etailc gnd gnd rppd w=1u l=2.34u           ; 667 ohm as the master
xqcin1 cbn ckp tailc gnd npn13G2 Nx=1               ; as the master data pair
xqcin2 cbp ckn tailc gnd npn13G2 Nx=1               ; as the master data pair
xqcd1 cbn cbp cbp gnd npn13G2 Nx=1                  ; dummy of the idle regenerative pair
xqcd2 cbp cbn cbn gnd npn13G2 Nx=1                  ; dummy of the idle regenerative pair
xrcbp vcc cbp gnd rppd w=1u l=3.65u                 ; 1 k, three quarters of the master load
xrcbn vcc cbn gnd rppd w=1u l=3.65u                 ; 1 k, three quarters of the master load

* clock followers
xqfolp vcc cbp ckpl gnd npn13G2 Nx=1                ; one Vbe down for the stacked clock pairs
xqfoln vcc cbn ckpn gnd npn13G2 Nx=1                ; matched to xqfolp
xqsinkp ckpl ib esinkp gnd npn13G2 Nx=1             ; 100 uA follower current
xrsinkp esinkp gnd gnd rppd w=0.5u l=3.66u          ; 2 k as the bias
xqsinkn ckpn ib esinkn gnd npn13G2 Nx=1             ; 100 uA follower current
xrsinkn esinkn gnd gnd rppd w=0.5u l=3.66u          ; 2 k as the bias

* master latch, transparent while the clock is low
xqtailm tailm ib etailm gnd npn13G2 Nx=3            ; 3x mirror, 300 uA
xretailm etailm gnd gnd rppd w=1u l=2.34u           ; 667 ohm, a third of the bias resistor
xqckm1 trackm ckpn tailm gnd npn13G2 Nx=1           ; clock low steers to track
xqckm2 holdm ckpl tailm gnd npn13G2 Nx=1            ; clock high steers to hold
xqdm1 mn dp trackm gnd npn13G2 Nx=1                 ; data pair
xqdm2 mp dn trackm gnd npn13G2 Nx=1                 ; data pair
xqlm1 mn mp holdm gnd npn13G2 Nx=1                  ; regenerative pair
xqlm2 mp mn holdm gnd npn13G2 Nx=1                  ; regenerative pair
xrmp vcc mp gnd rppd w=1u l=4.94u                   ; 1.33 k for 0.4 V swing
xrmn vcc mn gnd rppd w=1u l=4.94u                   ; 1.33 k for 0.4 V swing

* slave latch, transparent while the clock is high
xqtails tails ib etails gnd npn13G2 Nx=3            ; 3x mirror, 300 uA
xretails etails gnd gnd rppd w=1u l=2.34u           ; 667 ohm, a third of the bias resistor
xqcks1 tracks ckpl tails gnd npn13G2 Nx=1           ; clock high steers to track
xqcks2 holds ckpn tails gnd npn13G2 Nx=1            ; clock low steers to hold
xqds1 qn mp tracks gnd npn13G2 Nx=1                 ; data pair
xqds2 qp mn tracks gnd npn13G2 Nx=1                 ; data pair
xqls1 qn qp holds gnd npn13G2 Nx=1                  ; regenerative pair
xqls2 qp qn holds gnd npn13G2 Nx=1                  ; regenerative pair
* The data pair's base-collector capacitance carries the slave's old decision onto the master
* while it regenerates, which gave a decision point after a 1 about 3 to 4 ps later than after
* a 0. A copy of that capacitance from each master output to the other slave output cancels it.
* The copies hold their emitters at the base through a resistor, because with base tied to
* emitter the spur bench's ripple deck found no operating point at slow.
xqns1 qp mp ens1 gnd npn13G2 Nx=1                   ; neutralises xqds1, off
xrns1 ens1 mp gnd rppd w=0.5u l=3.66u               ; 2 k, keeps xqns1 off
xqns2 qn mn ens2 gnd npn13G2 Nx=1                   ; neutralises xqds2, off
xrns2 ens2 mn gnd rppd w=0.5u l=3.66u               ; 2 k, keeps xqns2 off
xrqp vcc qp gnd rppd w=1u l=4.94u                   ; 1.33 k for 0.4 V swing
xrqn vcc qn gnd rppd w=1u l=4.94u                   ; 1.33 k for 0.4 V swing

* wire load
cw_ib ib gnd 3.5f
cw_ebias ebias gnd 1f
cw_ckp ckp gnd 0.5f
cw_ckn ckn gnd 0.5f
cw_tailc tailc gnd 1.5f
cw_etailc etailc gnd 1f
cw_cbp cbp gnd 3f
cw_cbn cbn gnd 3f
cw_ckpl ckpl gnd 2f
cw_ckpn ckpn gnd 2f
cw_esinkp esinkp gnd 1f
cw_esinkn esinkn gnd 1f
cw_etailm etailm gnd 1f
cw_etails etails gnd 1f
cw_tailm tailm gnd 1.5f
cw_tails tails gnd 1.5f
cw_trackm trackm gnd 1.5f
cw_holdm holdm gnd 1.5f
cw_tracks tracks gnd 1.5f
cw_holds holds gnd 1.5f
cw_dp dp gnd 0.5f
cw_dn dn gnd 0.5f
cw_mp mp gnd 2.5f
cw_mn mn gnd 2.5f
cw_qp qp gnd 2f
cw_qn qn gnd 2f
.ends bbpd
