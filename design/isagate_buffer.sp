* ==============================================================================
* isagate_buffer.sp                  Super source follower for the pass gate
* ==============================================================================

.subckt isagate_buffer vin gnd in gate ibn ibp ok dis isense

* ------------------------------------------------------------------------------
* Bias mirrors
* ------------------------------------------------------------------------------
XMPB   ibn  ibn  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=2   nf=1 ad=1.16 as=1.16 pd=8.6  ps=8.6   $ 1 uA reference diode
XMI1   gate ibn  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2   nf=20 ad=11.6 as=12.8 pd=92  ps=100  $ I1, 20 units of XMPB
XMNB   ibp  ibp  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2   nf=1 ad=1.16 as=1.16 pd=8.6  ps=8.6   $ 1 uA reference diode
XMI2   v1   ibp  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2   nf=5 ad=2.9  as=4.1  pd=14   ps=20   $ I2, 5 units of XMNB, shared drains for Cp
XMIR   flag ibp  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2   nf=1 ad=1.16 as=1.16 pd=8.6  ps=8.6   $ 1 uA trip current of the pull-up flag

* ------------------------------------------------------------------------------
* Follower and shunt
* ------------------------------------------------------------------------------
XM1    v1   in   gate gate sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=5.8  as=11.6 pd=21.2 ps=42.4  $ gm1 near 90 uS at 5 uA, Cgd small for the EA node
XM2    gate v1   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=5.8  as=11.6 pd=21.2 ps=42.4  $ gm2 near 0.2 mS at 15 uA, gate area kept low for Cp
XR1    v1   v1c  gnd       sky130_fd_pr__res_high_po w=0.35 l=49.5                                       $ 50 kOhm, A2 = gm2*R1 near 10 with C1 margin near 5
XC1A   v1c  gnd            sky130_fd_pr__cap_mim_m3_1 w=25 l=25                                           $ C1, 5 pF in four units, about 7 times 4*C2/(A1*A2)
XC1B   v1c  gnd            sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1C   v1c  gnd            sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1D   v1c  gnd            sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* ------------------------------------------------------------------------------
* Class-AB pull-up
* ------------------------------------------------------------------------------
* The flag node falls when M2 carries less than half its standing current,
* which happens only when M1 is starved, and the pull-up then lifts the gate.
XM6    sense v1   gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=0.5 nf=1 ad=0.73 as=0.73 pd=6.6 ps=6.6    $ one eighth of M2, 2 uA
XMP6   sense sense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4  l=1   nf=1 ad=1.16 as=1.16 pd=8.6  ps=8.6   $ mirror diode
XMP7   flag  sense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4  l=1   nf=1 ad=1.16 as=1.16 pd=8.6  ps=8.6   $ 2 uA against the 1 uA trip current
XMPU   gate  flag  vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8  l=1   nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 0.3 mA or more at 3.0 V lifts 12 pF at 20 V/us

* dis follows the pull-up and turns on the output discharge while the loop
* holds the pass device off. After power-up with no load nothing else but the
* ladder's 5 uA would bring VOUT down from its overshoot.
XMDP   dis   flag  vin vin sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=2.6  ps=2.6   $ minimum inverter, no static current
XMDN   dis   flag  gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=2.6  ps=2.6   $ minimum inverter, no static current

* ------------------------------------------------------------------------------
* Clamps
* ------------------------------------------------------------------------------
XMG1   gc   gc   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=5.8  as=11.6 pd=21.2 ps=42.4  $ two Vsg keep the pass Vsg near 1.8 V at most
XMG2   gate gate gc   gc   sky130_fd_pr__pfet_g5v0d10v5 w=40 l=0.5 nf=2 ad=5.8  as=11.6 pd=21.2 ps=42.4  $ second diode of the gate clamp

* The in clamp is an NMOS follower whose gate sits one replica Vgs above
* vin - 3 Vsg, so its body effect cancels and its leakage stays in the pA
* range whenever the regulator is in its normal range.
XMV1   va   va   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9  as=2.9  pd=20.6 ps=20.6  $ three Vsg at 0.5 uA set the clamp near vin - 2.8 V
XMV2   vb   vb   va   va   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9  as=2.9  pd=20.6 ps=20.6  $ second diode of the in clamp
XMV3   vq   vq   vb   vb   sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9  as=2.9  pd=20.6 ps=20.6  $ third diode of the in clamp
XMVS   vq   ibp  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2   nf=1 ad=1.16 as=1.16 pd=8.6  ps=8.6   $ 1 uA sink under the stack and replica
XMVA   vr   ibn  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=4   nf=1 ad=1.16 as=1.16 pd=8.6  ps=8.6   $ about 0.5 uA into the replica
XMVR   vr   vr   vq   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=1   nf=1 ad=0.29 as=0.29 pd=2.6  ps=2.6   $ replica of XMVC
XMVC   vin  vr   in   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1  nf=2 ad=2.9  as=5.8  pd=11.2 ps=22.4  $ 20 replicas source the EA sink current at the clamp

* ------------------------------------------------------------------------------
* Power-up hold
* ------------------------------------------------------------------------------
* While ok is low the gate and in sit at vin and V1 at gnd, so M1 carries no
* current and C1 starts empty.
XMHI1  okb  ok   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=2.6  ps=2.6   $ ok inverter
XMHI2  okb  ok   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=2.6  ps=2.6   $ ok inverter
XMHG   gate ok   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9  as=2.9  pd=20.6 ps=20.6  $ holds the pass off
XMHE   in   ok   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=2.6  ps=2.6   $ outruns the EA sink current
XMHV   v1   okb  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=2.6  ps=2.6   $ empties C1 through R1, small for Cp

.ends isagate_buffer
