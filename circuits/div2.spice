* div2: CML master-slave divide-by-2, tail currents scale with nx
.subckt div2 ckp ckn op on mp mn ib vcc gnd nx=2

* bias mirror, 100 uA reference
xqref ib ib eref gnd npn13G2 Nx=1                     ; one emitter at 100 uA
xrref eref gnd gnd rppd w=1u l=5.5u                   ; 0.15 V at 100 uA
xcib ib gnd cap_cmim w=26u l=26u                      ; 1 pF, steadies the tail currents

* clock level shift
xqfp vcc ckp kp gnd npn13G2 Nx=1                      ; light load on the driver
xqfn vcc ckn kn gnd npn13G2 Nx=1                      ; light load on the driver
xqkp kp ib ekp gnd npn13G2 Nx={nx}                    ; 0.1 mA per nx, reference density
xqkn kn ib ekn gnd npn13G2 Nx={nx}                    ; 0.1 mA per nx, reference density
xrkp ekp gnd gnd rppd w=1u l={(1500/nx-65)*3.87e-9}   ; 0.15 V drop
xrkn ekn gnd gnd rppd w=1u l={(1500/nx-65)*3.87e-9}   ; 0.15 V drop

* master latch, tracks while ckp is high
* The p-side loads of both latches are 1% long. Without that offset the DC
* point is exactly balanced and the divider starts only on numerical noise.
xqmck1 mtrk kp mtail gnd npn13G2 Nx=1                 ; 0.16 mA per nx
xqmck2 mhold kn mtail gnd npn13G2 Nx=1                ; 0.16 mA per nx
xqmt1 mp op mtrk gnd npn13G2 Nx=1                     ; inverting feedback from slave
xqmt2 mn on mtrk gnd npn13G2 Nx=1                     ; inverting feedback from slave
xqmh1 mn mp mhold gnd npn13G2 Nx=1                    ; cross-coupled hold
xqmh2 mp mn mhold gnd npn13G2 Nx=1                    ; cross-coupled hold
xqmt mtail ib emt gnd npn13G2 Nx={nx}                 ; 0.16 mA per nx
xremt emt gnd gnd rppd w=2u l={(862/nx-32)*7.72e-9}   ; sets 0.16 mA per nx
xrmp vcc mp gnd rppd w=1u l={(2500/nx-65)*3.9164e-9}  ; 0.4 V swing, 1% start-up offset
xrmn vcc mn gnd rppd w=1u l={(2500/nx-65)*3.87e-9}    ; 0.4 V swing

* slave latch, tracks while ckn is high
xqsck1 strk kn stail gnd npn13G2 Nx=1                 ; 0.16 mA per nx
xqsck2 shold kp stail gnd npn13G2 Nx=1                ; 0.16 mA per nx
xqst1 on mp strk gnd npn13G2 Nx=1                     ; follows master
xqst2 op mn strk gnd npn13G2 Nx=1                     ; follows master
xqsh1 on op shold gnd npn13G2 Nx=1                    ; cross-coupled hold
xqsh2 op on shold gnd npn13G2 Nx=1                    ; cross-coupled hold
xqst stail ib est gnd npn13G2 Nx={nx}                 ; 0.16 mA per nx
xrest est gnd gnd rppd w=2u l={(862/nx-32)*7.72e-9}   ; sets 0.16 mA per nx
xrsp vcc op gnd rppd w=1u l={(2500/nx-65)*3.9164e-9}  ; 0.4 V swing, 1% start-up offset
xrsn vcc on gnd rppd w=1u l={(2500/nx-65)*3.87e-9}    ; 0.4 V swing

* wire loads
cw_ckp ckp gnd 0.5f
cw_ckn ckn gnd 0.5f
cw_kp kp gnd 2.0f
cw_kn kn gnd 2.0f
cw_ekp ekp gnd 1.0f
cw_ekn ekn gnd 1.0f
cw_mtrk mtrk gnd 1.5f
cw_mhold mhold gnd 1.5f
cw_mtail mtail gnd 1.5f
cw_emt emt gnd 1.0f
cw_mp mp gnd 2.5f
cw_mn mn gnd 2.5f
cw_strk strk gnd 1.5f
cw_shold shold gnd 1.5f
cw_stail stail gnd 1.5f
cw_est est gnd 1.0f
cw_op op gnd 2.5f
cw_on on gnd 2.5f
cw_ib ib gnd 3.5f
cw_eref eref gnd 1.0f

.ends div2
