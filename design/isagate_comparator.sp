* ==============================================================================
* isagate_comparator.sp              Clocked trim comparator
* ==============================================================================

.subckt isagate_comparator vin vcore gnd inp inm clk clkb en enb ib out

* ------------------------------------------------------------------------------
* Bias and enable
* ------------------------------------------------------------------------------
* Every current source of the comparator sits on vsw, so CMP_EN low cuts them
* all, the diode on ib included, and the bias cell's output then rests at gnd.
* Only enb is used inside. en stays a port, so the interface is unchanged.
xsw   vsw  enb  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=4   l=0.5 nf=1  ad=1.16 as=1.16 pd=8.58  ps=8.58  $ a few mV at the 7 uA of ff_hot
xmbd  ib   ib   vsw  vin  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=4  nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58  $ takes ib
xmt   tail ib   vsw  vin  sky130_fd_pr__pfet_g5v0d10v5 w=6   l=4  nf=3  ad=1.74 as=1.74 pd=13.7  ps=13.7  $ three times ib

* Input hold
* The 70/20 um pair builds about 1 pC of channel charge from its gates when
* its tail starts, and a gate on the sense tap then drew that charge from the
* feedback tap (75 mV at VOUT). The gates therefore stay parked on inm until
* hold has charged to one NMOS threshold, about 8 us after the enable at tt,
* and the latch takes no enable before then. With half that hold the tail was
* still settling, the parked gate sat 28 mV off inm, and VOUT moved 2.2 mV.
* The charge current follows ib, as the first stage's own settling does.
xmhc  hold ib   vsw  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ about 50 nA at tt
xch   hold gnd  sky130_fd_pr__cap_mim_m3_1 w=14 l=14                                                       $ 0.4 pF
xmhr  hold enb  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58  $ empties xch within ns of the disable
xmh1p gob  hold vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42  ps=1.42  $ weak, trip point near one NMOS threshold
xmh1n gob  hold gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=1  nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58  $ minimum
xmh2p go   gob  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58  $ minimum inverter
xmh2n go   gob  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58  $ minimum inverter

* ------------------------------------------------------------------------------
* Preamplifier
* ------------------------------------------------------------------------------
xmia  om   gp   tail tail sky130_fd_pr__pfet_g5v0d10v5 w=70  l=20 nf=4  ad=10.2 as=10.2 pd=75.2  ps=75.2  $ W*L for a pair sigma near 0.5 mV, gate small enough for the sense tap
xmib  op   inm  tail tail sky130_fd_pr__pfet_g5v0d10v5 w=70  l=20 nf=4  ad=10.2 as=10.2 pd=75.2  ps=75.2  $ copy of xmia

* Input select
* While held the pair sees inm on both gates, so the sense tap carries no
* pair gate. At power-up that gate made the tap lag VOUT and added 45 mV to
* the overshoot. Once go rises only the difference between sense and inm
* moves charge onto the tap.
xsin  inp  go   gp   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58  $ minimum pass gate, no DC current
xsip  inp  gob  gp   vin  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58  $ PMOS half
xstn  inm  gob  gp   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58  $ parks the gate on inm
xstp  inm  go   gp   vin  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58  $ PMOS half

* Kickback reaches op and om through the second stage, and would otherwise
* drag tail and both inputs with it, since the tail current source holds
* nothing. The capacitor holds tail, so only the pair's Cgd couples back.
xctl  tail gnd  sky130_fd_pr__cap_mim_m3_1 w=22 l=22                                                      $ 1 pF, many times the pair's Cgd

* The sinks are stacks of two 20 um devices, which act as one 40 um device
* (20 um is the longest the kit models). Their offset, referred to the input,
* falls with L, and their gates sit on cm, away from the outputs. The gate area
* on cm is kept small, because cm settles through the two resistors after every
* enable. The two resistors set the gain and close the common-mode loop
* through the sinks.
xmsp1 op   cm   sp1  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=20 nf=1  ad=2.32 as=2.32 pd=16.6  ps=16.6  $ sink, sigma(Vos) near 0.15 mV at the input
xmsp2 sp1  cm   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=20 nf=1  ad=2.32 as=2.32 pd=16.6  ps=16.6  $ stacked with xmsp1 for a 40 um sink
xmsm1 om   cm   sm1  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=20 nf=1  ad=2.32 as=2.32 pd=16.6  ps=16.6  $ copy of xmsp1
xmsm2 sm1  cm   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=8   l=20 nf=1  ad=2.32 as=2.32 pd=16.6  ps=16.6  $ stacked with xmsm1 for a 40 um sink
xrcp  op   cm   gnd       sky130_fd_pr__res_high_po w=0.35 l=1000                                         $ 1 MOhm, gain near 20
xrcm  om   cm   gnd       sky130_fd_pr__res_high_po w=0.35 l=1000                                         $ copy of xrcp

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* Its fixed tail keeps the latch's kickback away from op and om, and so from
* the inputs. Its own offset is divided by the gain of the first stage.
xmt2  tail2 ib   vsw  vin  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=4  nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58  $ copy of ib
xm2a  bm   op   tail2 tail2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=2 ad=5.8  as=5.8  pd=41.2  ps=41.2   $ sigma(Vos) 1.9 mV, 0.1 mV at the input
xm2b  bp   om   tail2 tail2 sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 nf=2 ad=5.8  as=5.8  pd=41.2  ps=41.2   $ copy of xm2a
xctl2 tail2 gnd sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                                      $ 0.5 pF, holds tail2 in the same way
xm2c  bm   bm   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=20 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58  $ diode load, long for a gain near 4
xm2d  bp   bp   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=20 nf=1  ad=0.29 as=0.29 pd=2.58  ps=2.58  $ copy of xm2c

* While the latch decides, the side that falls first pulls its own input down
* through Cgd, against the decision. These capacitors keep that pull to a few
* mV, well below the 30 mV that 0.5 mV at the inputs gives here.
xcbm  bm   gnd  sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                      $ 0.2 pF, tau near 100 ns with xm2c
xcbp  bp   gnd  sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                      $ copy of xcbm

* ------------------------------------------------------------------------------
* Latch enable
* ------------------------------------------------------------------------------
* The latch takes go only while clk is low. A go that rises while clk is high
* would otherwise start a decision at once and move out between two edges.
xtg1n enm  clkb go   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ go passes while clk is low, minimum size
xtg1p enm  clk  go   vin  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ PMOS half of the pass gate
xie1p enmb enm  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ minimum inverter
xie1n enmb enm  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ minimum inverter
xie2p enl  enmb vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ drives xmen and the feedback pass gate
xie2n enl  enmb gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ drives xmen and the feedback pass gate
xtg2n enm  clk  enl  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ holds enm while clk is high
xtg2p enm  clkb enl  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ PMOS half of the feedback pass gate

* ------------------------------------------------------------------------------
* Latch
* ------------------------------------------------------------------------------
* The latch resets while clk is low and evaluates on its rising edge. With bm
* and bp near 1.3 V, cs moves by only a few hundred mV.
xmck  cs   clk  ten  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ tail switch
xmen  ten  enl  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ no evaluation while disabled
xml1  x1   bp   cs   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=1  nf=1  ad=1.16 as=1.16 pd=8.58  ps=8.58  $ offset divided by both stages
xml2  x2   bm   cs   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4   l=1  nf=1  ad=1.16 as=1.16 pd=8.58  ps=8.58  $ copy of xml1
xmn1  q1   q2   x1   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=1  nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58  $ regenerates in a few ns at 3.0 V
xmn2  q2   q1   x2   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2   l=1  nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58  $ copy of xmn1
xmp1  q1   q2   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=1  nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58  $ same size as xmn1, the PMOS only restores VIN
xmp2  q2   q1   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=1  nf=1  ad=0.58 as=0.58 pd=4.58  ps=4.58  $ copy of xmp1
xmr1  q1   clk  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ reset within the 500 ns low phase
xmr2  q2   clk  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ copy of xmr1
xmr3  x1   clk  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ clears x1 so that no charge is left from the last decision
xmr4  x2   clk  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ copy of xmr3

* ------------------------------------------------------------------------------
* Set-reset hold
* ------------------------------------------------------------------------------
* The latch sees only these two inverters, which are in the same state on
* both sides at the start of every decision. Gates of the hold latch on q1
* and q2 would load the two sides according to the last decision, and the
* latch then favours repeating it.
xiq1p s1   q1   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ minimum inverter, small load on q1
xiq1n s1   q1   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ minimum inverter, small load on q1
xiq2p s2   q2   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ copy of xiq1p
xiq2n s2   q2   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ copy of xiq1n

* s1 and s2 rest low, so NOR gates hold dec through the reset
xsa1  sa   s2   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ series PMOS at twice the width
xsa2  dec  decb sa   vin  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ series PMOS at twice the width
xsa3  dec  s2   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ minimum NMOS
xsa4  dec  decb gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ minimum NMOS
xsb1  sb   s1   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ copy of xsa1
xsb2  decb dec  sb   vin  sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58  ps=4.58  $ copy of xsa2
xsb3  decb s1   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ copy of xsa3
xsb4  decb dec  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ copy of xsa4

* Cleared while held, so out rests low and the latch never powers up
* balanced, where both NOR gates would draw a few hundred uA.
xsr   dec  gob  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ beats the series PMOS pair of xsa1 and xsa2

* ------------------------------------------------------------------------------
* Output to VCORE
* ------------------------------------------------------------------------------
xmop  out  decb vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58  ps=8.58  $ 5 V PMOS is weak at 1.62 V
xmon  out  decb gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1   l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58  ps=2.58  $ pulls 5 fF down in a few ns

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cwvsw  vsw  gnd 5f
cwhold hold gnd 2f
cwgob  gob  gnd 3f
cwgo   go   gnd 3f
cwtail tail gnd 5f
cwgp   gp   gnd 2f
cwop   op   gnd 5f
cwom   om   gnd 5f
cwcm   cm   gnd 3f
cwsp1  sp1  gnd 1f
cwsm1  sm1  gnd 1f
cwtl2  tail2 gnd 3f
cwbm   bm   gnd 3f
cwbp   bp   gnd 3f
cwenm  enm  gnd 1f
cwenmb enmb gnd 1f
cwenl  enl  gnd 2f
cwcs   cs   gnd 2f
cwten  ten  gnd 1f
cwx1   x1   gnd 2f
cwx2   x2   gnd 2f
cwq1   q1   gnd 3f
cwq2   q2   gnd 3f
cws1   s1   gnd 2f
cws2   s2   gnd 2f
cwdec  dec  gnd 2f
cwdecb decb gnd 3f
cwsa   sa   gnd 1f
cwsb   sb   gnd 1f

.ends isagate_comparator
