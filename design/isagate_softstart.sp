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
* ss is released a few us after ok rises. While ok is low the buffer holds vea
* at VIN, and a ramp that starts at once runs ahead while vea falls back to
* the pass threshold, which doubled the inrush peak at ff_hot.
XMOI1  okb   ok    vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ok inverter
XMOI2  okb   ok    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ok inverter
XMHC   hold  pbias vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=20  nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 64 nA at tt
XCH    hold  gnd             sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                   $ 0.2 pF, 3 to 5 us to one NMOS threshold
XMHR   hold  okb   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMHI1  holdb hold  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, trip point near one NMOS threshold
XMHI2  holdb hold  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum
XMRS   ss    holdb gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the capacitor in well under 1 us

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

* ready gated by ok
XMGP1  rdyn  done  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of done and ok
XMGP2  rdyn  ok    vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of done and ok
XMGN1  rdyn  done  gn   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of done and ok
XMGN2  gn    ok    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NAND of done and ok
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
CWOKB  okb   gnd 3f
CWHOLD hold  gnd 2f
CWHLDB holdb gnd 2f
CWDET  det   gnd 2f
CWDS   ds    gnd 1f
CWDONE done  gnd 2f
CWRDYN rdyn  gnd 2f
CWGN   gn    gnd 1f
CWRDY  rdy   gnd 3f
CWRP   rp    gnd 2f
CWRPB  rpb   gnd 2f

.ends isagate_softstart
