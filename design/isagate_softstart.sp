* ==============================================================================
* isagate_softstart.sp               Soft-start ramp and READY
* ==============================================================================

.subckt isagate_softstart vin vcore gnd ok ref pbias ss ready

* ------------------------------------------------------------------------------
* Ramp
* ------------------------------------------------------------------------------
XMCH   ss    pbias vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 75 nA from the bias gate
XCSS   ss    gnd             sky130_fd_pr__cap_mim_m3_1 w=50 l=50                                        $ 5 pF, ss passes VREF near 80 us
XMOI1  okb   ok    vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ok inverter
XMOI2  okb   ok    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ok inverter
XMRS   ss    okb   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ empties the capacitor while ok is low

* ------------------------------------------------------------------------------
* READY
* ------------------------------------------------------------------------------
XMSI1  ssb   ss    vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=10  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starved, ss moves slowly through its threshold
XMSI2  ssb   ss    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=10  nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ starved
XMNP1  nr1   ssb   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR of ssb and okb
XMNP2  rdy   okb   nr1  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR of ssb and okb
XMNN1  rdy   ssb   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR of ssb and okb
XMNN2  rdy   okb   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ NOR of ssb and okb
XMCI1  rdyb  rdy   vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ VCORE inverter, its input swings to vin
XMCI2  rdyb  rdy   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VCORE inverter
XMCO1  ready rdyb  vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=2  l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output driver
XMCO2  ready rdyb  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ output driver

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CWOKB  okb   gnd 2f
CWSSB  ssb   gnd 2f
CWNR1  nr1   gnd 1f
CWRDY  rdy   gnd 2f
CWRDYB rdyb  gnd 2f

.ends isagate_softstart
