* ==============================================================================
* isagate_buffer.sp                  Super source follower for the pass gate
* ==============================================================================

.subckt isagate_buffer vin gnd in gate ibn ibp ok dis isense

* ------------------------------------------------------------------------------
* Standing bias
* ------------------------------------------------------------------------------
XMPB   ibn  ibn  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=6.5  l=4   nf=2 ad=0.94 as=1.89 pd=7.1  ps=14.2  $ 1 uA reference diode, narrow so the mirrors give the light-load gate pole
XMI1   gate ibn  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=36   l=4   nf=8 ad=5.22 as=6.53 pd=38.3 ps=47.9  $ I1 standing, 5.5 times XMPB
XMNB   ibp  ibp  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=6.5  l=4   nf=2 ad=0.94 as=1.89 pd=7.1  ps=14.2  $ 1 uA reference diode, as XMPB
XMI2   v1   ibp  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=18   l=4   nf=4 ad=2.61 as=3.92 pd=19.2 ps=28.7  $ I2 standing, half of I1, so M1 and M2 share it and gm1*gm2 peaks
XMIR   flag ibp  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=4   nf=1 ad=0.58 as=0.58 pd=4.6  ps=4.6   $ 0.3 uA trip, M2 at about a tenth of its standing current

* ------------------------------------------------------------------------------
* Load-following bias
* ------------------------------------------------------------------------------
* Both outputs copy the current limit's sense diode (16/1, 1/1000 of the pass
* current), so I1 and I2 grow with the load in the ratio 4:1. The flag trip
* and the clamps stay on the standing bias.
XMLV   v1   isense gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1.3  l=1   nf=1 ad=0.38 as=0.38 pd=3.2  ps=3.2   $ I2 gains 1/12500 of the load
XMLD   ld   isense gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.65 l=1   nf=1 ad=0.19 as=0.19 pd=1.9  ps=1.9   $ diode feed, 1/25000 of the load
XMLP   ld   ld   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=1   nf=1 ad=0.58 as=0.58 pd=4.6  ps=4.6   $ small diode, pole near 90 MHz at 50 mA
XMLG   gate ld   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=16   l=1   nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7  $ I1 gains 8 times the diode, 1/3000 of the load

* ------------------------------------------------------------------------------
* Follower and shunt
* ------------------------------------------------------------------------------
* C1 is sized at no load, where gm1*gm2/C2 is lowest. By 50 mA the
* load-following bias has raised it about 25 times, and the pair that Cp
* forms with the gate then loses damping as R1 grows, so R1 is held at 90 kOhm
* and C1 carries the margin.
XM1    v1   in   gate gate sky130_fd_pr__pfet_g5v0d10v5 w=20   l=0.5 nf=2 ad=2.9  as=5.8  pd=20.6 ps=41.2  $ narrow for Cp and for Cgd on the EA output
XM2    gate v1   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=10   l=0.5 nf=2 ad=1.45 as=2.9  pd=10.6 ps=21.2  $ narrow, its gate is the largest part of Cp
XR1    v1   v1c  gnd       sky130_fd_pr__res_high_po w=0.35 l=89.5                                         $ 90 kOhm, pair damping 0.53 or more at 50 mA
XC1A   v1c  gnd            sky130_fd_pr__cap_mim_m3_1 w=25 l=25                                             $ C1, 10 pF in eight units, margin 2.5 or more at no load
XC1B   v1c  gnd            sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1C   v1c  gnd            sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1D   v1c  gnd            sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1E   v1c  gnd            sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1F   v1c  gnd            sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1G   v1c  gnd            sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1H   v1c  gnd            sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* ------------------------------------------------------------------------------
* Class-AB pull-up
* ------------------------------------------------------------------------------
* The flag node falls when M2 carries less than about a tenth of its standing
* current, which happens only when M1 is starved, and the pull-up then lifts
* the gate. M2's standing current is the difference of I1 and I2, so it spreads
* more than either, and the trip sits well below it to hold in mismatch.
XM6    sense v1   gnd  gnd sky130_fd_pr__nfet_g5v0d10v5 w=2.5  l=0.5 nf=1 ad=0.73 as=0.73 pd=5.6  ps=5.6   $ one quarter of M2 by width
XMP6   sense sense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=4    l=4   nf=1 ad=1.16 as=1.16 pd=8.6  ps=8.6   $ mirror diode, long for matching
XMP7   flag  sense vin vin sky130_fd_pr__pfet_g5v0d10v5 w=16   l=4   nf=4 ad=2.32 as=3.48 pd=17.2 ps=25.7  $ four times XM6, 6 to 7 times the trip at no load
XMPU   gate  flag  vin vin sky130_fd_pr__pfet_g5v0d10v5 w=8    l=1   nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6  $ 0.3 mA or more at 3.0 V lifts 12 pF at 20 V/us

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
XMV1   va   va   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ three Vsg at 0.6 uA, narrow so the clamp sits below vea at 50 mA, 3.0 V and 125 C
XMV2   vb   vb   va   va   sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ second diode of the in clamp
XMV3   vq   vq   vb   vb   sky130_fd_pr__pfet_g5v0d10v5 w=4  l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ third diode of the in clamp
XMVS   vq   ibp  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=2   nf=1 ad=1.16 as=1.16 pd=8.6  ps=8.6   $ 1.2 uA sink under the stack and replica
XMVA   vr   ibn  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=4   nf=1 ad=1.16 as=1.16 pd=8.6  ps=8.6   $ about 0.6 uA into the replica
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
