* ==============================================================================
* isagate_softstart.sp               Soft-start ramp and READY
* ==============================================================================

.subckt isagate_softstart vin vcore gnd ok pbias ref fb pg ss ready

* ------------------------------------------------------------------------------
* Ramp
* ------------------------------------------------------------------------------
* The charge source uses 1 um wide devices on purpose. Against the bias cell's
* 5 um diode their current spans 0.87 to 1.2 times its tt value over the
* corners, where a wide mirror follows the PTAT bias from 0.71 to 1.43 times.
* The ramp's spread sets both the inrush at ff_hot and the settling at
* ss_cold, and the wide mirror cannot meet both.
XMCA1  ca1   pbias vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two strings of four, 46 nA at tt
XMCA2  ca2   pbias ca1  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMCA1
XMCA3  ca3   pbias ca2  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMCA1
XMCA4  ss    pbias ca3  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMCA1
XMCB1  cb1   pbias vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMCA1
XMCB2  cb2   pbias cb1  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMCA1
XMCB3  cb3   pbias cb2  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMCA1
XMCB4  ss    pbias cb3  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1 l=12 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XMCA1
XCSS   ss    gnd             sky130_fd_pr__cap_mim_m3_1 w=47 l=47                                   $ 4.4 pF, 10 mV/us at tt with the gates on ss

* ------------------------------------------------------------------------------
* Reset and start delay
* ------------------------------------------------------------------------------
* ss is emptied while ok is low, and the ramp starts about 10 us after ok
* rises. While ok is low the buffer holds vea at VIN, and a ramp that starts
* at once runs ahead while vea falls back to the pass threshold, which doubled
* the inrush peak at ff_hot.
XMOI1  okb   ok    vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ok inverter
XMOI2  okb   ok    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ok inverter
XMHC   hold  pbias vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=20  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 64 nA at tt
XCH    hold  gnd             sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                   $ 0.5 pF, about 10 us to one NMOS threshold
XMHR   hold  okb   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMHI1  holdb hold  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, trip point near one NMOS threshold
XMHI2  holdb hold  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMHJ1  run   holdb vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMHJ2  run   holdb gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMRS   ss    okb   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the capacitor in well under 1 us

* ------------------------------------------------------------------------------
* Start level
* ------------------------------------------------------------------------------
* After a brown-out the output still holds part of its voltage, and a ramp
* from gnd makes the loop catch it. smp follows fb while ok is low and the
* pass is held off, and keeps its last value when ok rises. A follower then
* lifts ss to smp and holds it there until the ramp starts, so the loop closes
* on a fixed level and vea settles first. A follower from fb itself runs away
* once the loop is closed, because ss then chases the output that it sets.
* XMTM is a quarter wider than XMTD, so ss stops 10 to 20 mV below smp, the
* side on which the loop only waits for the load to pull the output down.
* The follower already runs while ok is low, against XMRS, so that its
* turn-on does not kick smp after the sample is taken. smp is small so that
* the switch, closing on an old sample, moves fb by a few mV only, since fb
* is fed through 1 MOhm. The mirror is small too, because the charge on tm
* still flows through XMTM after the tail is off, and with wide devices it
* dropped ss below fb at the start of the ramp.
XMSW   smp   okb   fb   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, little charge on opening
XMSP   smp   ok    fb   vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ conducts at low VIN, cancels part of XMSW's charge
XCSMP  smp   gnd             sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                   $ 0.2 pF, outweighs the follower's gate
XMTT   tt1   pbias vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=10   l=2   nf=2 ad=1.45 as=2.90 pd=11.6 ps=23.2 $ 4 uA at tt, lifts ss by 0.6 V/us at ss_cold
XMTE   tail  run   tt1  vin  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ on until the ramp starts
XMTF   tm    smp   tail vin  sky130_fd_pr__pfet_g5v0d10v5 w=8    l=1   nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3 $ wide, weak inversion for headroom at 2 V
XMTS   ss    ss    tail vin  sky130_fd_pr__pfet_g5v0d10v5 w=8    l=1   nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.3 $ copy of XMTF
XMTD   tm    tm    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=1   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ mirror diode, small gate charge on tm
XMTM   ss    tm    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=5    l=1   nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ 1.25 times XMTD

* At a power-up fb and smp are at gnd, where the follower cannot pull ss all
* the way down. It left ss up to 35 mV above fb at ff_hot, and the loop
* answered with a current peak near 110 mA. While ok is low XMTF carries
* half the tail at a power-up and nothing after a brown-out, because ss sits
* at gnd. That decision is sampled at ok rising, and at a power-up XMRP and
* XMRH keep ss at gnd through the start delay, as before.
XMTX   pup   tm    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4    l=1   nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMTD
XMPU   pup   pbias vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.4 uA at tt, a fifth of half the tail
XMUI1  pupb  pup   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMUI2  pupb  pup   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMUS   pus   okb   pupb gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ samples the decision
XCPUS  pus   gnd             sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                     $ 50 fF
XMRP   ss    pus   rh   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds ss at gnd after a power-up
XMRH   rh    holdb gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only until the ramp starts

* ------------------------------------------------------------------------------
* End-of-ramp detector
* ------------------------------------------------------------------------------
* The NMOS pair puts the trip point near two Vgs, 1.8 to 2.2 V over the corners
* and the supply range, well above VREF. Once det falls, XMDB shorts the diode,
* so det reaches gnd instead of resting one Vgs up. ss ends at VIN, where the
* PMOS is off, so the detector draws nothing once the ramp is over.
XMDP   det   ss    vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, about 2 uA at most while ss crosses
XMDN1  det   ss    ds   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input
XMDN2  ds    ds    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=2    l=1   nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, second Vgs of the trip point
XMDB   ds    done  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts the diode once tripped
XMDI1  done  det   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMDI2  done  det   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter

* ------------------------------------------------------------------------------
* Power-good comparator
* ------------------------------------------------------------------------------
* pg meets ref at about 90% of the output. good is high while pg is above
* ref. In that state the mirror's output low sits near gnd and XMQN is off,
* so the second stage draws nothing in regulation. XMHY adds a third of the
* pair's width to the ref side while good is high, which lowers the falling
* threshold.
XMQT   qt    pbias vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=8   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 100 nA at tt
XMQG   low   pg    qt   vin  sky130_fd_pr__pfet_g5v0d10v5 w=3    l=2   nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ input, offset near 2 mV
XMQR   qd    ref   qt   vin  sky130_fd_pr__pfet_g5v0d10v5 w=3    l=2   nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of XMQG
XMHY   hy    ref   qt   vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=2   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ hysteresis, a third of XMQR
XMHS   qd    good  hy   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ joins XMHY while good is high
XMQD   qd    qd    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode
XMQM   low   qd    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=4   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror output
XMQL   good  pbias vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=16  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 nA pull-up
XMQN   good  low   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ second stage

* ready gated by ok and good
XMGP1  rdyn  done  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of done, ok and good
XMGP2  rdyn  ok    vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of done, ok and good
XMGP3  rdyn  good  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of done, ok and good
XMGN1  rdyn  done  gn   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of done, ok and good
XMGN2  gn    ok    gm   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of done, ok and good
XMGN3  gm    good  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of done, ok and good
XMRI1  rdy   rdyn  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter
XMRI2  rdy   rdyn  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum inverter

* ------------------------------------------------------------------------------
* Output to VCORE
* ------------------------------------------------------------------------------
* VCORE can be up while VIN is not. An inverter on VCORE driven from the VIN
* side, as CMP_OUT is, then sees a low input and raises READY. Here READY's
* pull-up is an NMOS whose gate is the VIN side's rdy, so READY can only rise
* once that side drives it, and a keeper holds rp low while neither side
* drives it.
XMUP   vcore rdy   rp   gnd   sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower, rp reaches VCORE at 3.0 V
XMDW   rp    rdyn  gnd  gnd   sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum pull-down
XMKP   rp    rpb   gnd  gnd   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper, loses to XMUP
XMB1P  rpb   rp    vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS, 5 V PMOS is weak at 1.62 V
XMB1N  rpb   rp    gnd  gnd   sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMB2P  ready rpb   vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ output driver, as CMP_OUT
XMB2N  ready rpb   gnd  gnd   sky130_fd_pr__nfet_g5v0d10v5 w=1  l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output driver

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CWCA1  ca1   gnd 1f
CWCA2  ca2   gnd 1f
CWCA3  ca3   gnd 1f
CWCB1  cb1   gnd 1f
CWCB2  cb2   gnd 1f
CWCB3  cb3   gnd 1f
CWOKB  okb   gnd 4f
CWHOLD hold  gnd 2f
CWHLDB holdb gnd 2f
CWRUN  run   gnd 2f
CWSMP  smp   gnd 2f
CWTT1  tt1   gnd 1f
CWTAIL tail  gnd 2f
CWTM   tm    gnd 2f
CWPUP  pup   gnd 2f
CWPUPB pupb  gnd 2f
CWPUS  pus   gnd 2f
CWRH   rh    gnd 1f
CWDET  det   gnd 2f
CWDS   ds    gnd 1f
CWDONE done  gnd 2f
CWQT   qt    gnd 2f
CWLOW  low   gnd 2f
CWQD   qd    gnd 2f
CWHY   hy    gnd 1f
CWGOOD good  gnd 3f
CWRDYN rdyn  gnd 2f
CWGN   gn    gnd 1f
CWGM   gm    gnd 1f
CWRDY  rdy   gnd 3f
CWRP   rp    gnd 2f
CWRPB  rpb   gnd 2f

.ends isagate_softstart
