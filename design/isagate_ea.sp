* ==============================================================================
* isagate_ea.sp                      Folded-cascode error amplifier
* ==============================================================================

.subckt isagate_ea vin gnd ref ss fb out ibn ibp

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMPB   ibn  ibn  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=2  nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA reference diode
XMCN   ibp  ibp  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=12 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode gate, long so the folding nodes sit near 0.3 V even at ss_cold
XMT    tail ibn  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=44 l=2  nf=11 ad=6.96 as=6.96 pd=51.5 ps=51.5 $ 11 uA tail
XMA    p    ibn  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=12 l=6  nf=3  ad=2.32 as=2.32 pd=17.2 ps=17.2 $ three units of 0.28 uA set both cascode currents

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* fb sits on the diode side of the folding mirror, so out rises with fb.
* The reference side holds two devices, and the lower gate of ref and ss
* takes the tail, so the loop regulates fb to the lower of the two. XMDV
* balances XMSS on the fb side and is held off by its gate at vin.
XMFB   x    fb   tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1  nf=8  ad=11.6 as=14.5 pd=82.3 ps=103  $ weak inversion at 6 uA, gm near 105 uS
XMDV   x    vin  tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1  nf=8  ad=11.6 as=14.5 pd=82.3 ps=103  $ copy of XMFB, always off
XMRF   y    ref  tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1  nf=8  ad=11.6 as=14.5 pd=82.3 ps=103  $ copy of XMFB
XMSS   y    ss   tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1  nf=8  ad=11.6 as=14.5 pd=82.3 ps=103  $ soft-start device, copy of XMRF

* ------------------------------------------------------------------------------
* Folding mirror and cascodes
* ------------------------------------------------------------------------------
XMBX   x    p    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2  nf=2  ad=2.32 as=4.64 pd=16.6 ps=33.2 $ 6.6 uA, saturated at the 0.3 V left under the cascode
XMBY   y    p    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2  nf=2  ad=2.32 as=4.64 pd=16.6 ps=33.2 $ copy of XMBX
XMCX   p    ibp  x    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=1  nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.85 uA, wide for a low Vgs and a low output floor
XMCY   out  ibp  y    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=1  nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMCX

* ------------------------------------------------------------------------------
* VIN-referred load
* ------------------------------------------------------------------------------
* A slice of the pass device and a copy of the follower's M1, each at its own
* current density at the trim load, set the top of Ro_p. At zero error the
* output then rests near vin - Vsg_pass - Vsg1, less the resistor's drop, so
* the loop only supplies what the load adds to the gate drive. XMSK keeps the
* two diodes biased when the output rises and Ro_p carries nothing, so the DC
* impedance, and with it the lead-lag poles, stay put at light load.
XMSL   t1   t1   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1.4 l=0.5 nf=1 ad=0.41 as=0.41 pd=3.38 ps=3.38 $ pass slice, 1 uA/um as at 10 mA
XMRC   t2   t2   t1   t1   sky130_fd_pr__pfet_g5v0d10v5 w=11 l=0.5 nf=1  ad=3.19 as=3.19 pd=22.6 ps=22.6 $ M1 copy, 0.125 uA/um as at 5 uA
XMSK   t2   ibp  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=12 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA through the diodes, copy of XMCN
XMC    out  ibn  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=8  l=6  nf=2  ad=1.16 as=2.32 pd=8.58 ps=17.2 $ two units into out, Ro_p carries the third

* ------------------------------------------------------------------------------
* Lead-lag load
* ------------------------------------------------------------------------------
* The load falls by about 3.2 at each of two sections, from 2.8 MOhm at DC
* to 270 kOhm above 500 kHz, so the DC gain stays near 250 while the gain near
* the crossover is about 28. The first section spans 5.8 to 19 kHz and the
* second 160 to 500 kHz.
* Only XRA hangs on out. Ro_p and the second section's resistor start behind
* it at z1, where XCA hides their own capacitance. With all three resistors
* on out they added about 40 fF there and put the output pole near 5 MHz.
XRA1   out  ra1  vin       sky130_fd_pr__res_high_po w=0.35 l=134.1                                     $ 270 kOhm in two parts, the load above 500 kHz
XRA2   ra1  z1   vin       sky130_fd_pr__res_high_po w=0.35 l=134.1
XCA    z1   vin            sky130_fd_pr__cap_mim_m3_1 w=28.6 l=28.6                                      $ 1.66 pF, second section
XRO1   z1   ro1  vin       sky130_fd_pr__res_high_po w=0.35 l=395.4                                     $ Ro_p, 2.37 MOhm in six parts
XRO2   ro1  ro2  vin       sky130_fd_pr__res_high_po w=0.35 l=395.4
XRO3   ro2  ro3  vin       sky130_fd_pr__res_high_po w=0.35 l=395.4
XRO4   ro3  ro4  vin       sky130_fd_pr__res_high_po w=0.35 l=395.4
XRO5   ro4  ro5  vin       sky130_fd_pr__res_high_po w=0.35 l=395.4
XRO6   ro5  t2   vin       sky130_fd_pr__res_high_po w=0.35 l=395.4
XRZ1   z1   rz1  vin       sky130_fd_pr__res_high_po w=0.35 l=479                                       $ 955 kOhm in two parts, first section
XRZ2   rz1  z2   vin       sky130_fd_pr__res_high_po w=0.35 l=479
XCZA   z2   vin            sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4                                      $ 7 pF in four units, first section
XCZB   z2   vin            sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCZC   z2   vin            sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4
XCZD   z2   vin            sky130_fd_pr__cap_mim_m3_1 w=29.4 l=29.4

* ------------------------------------------------------------------------------
* Slew boost
* ------------------------------------------------------------------------------
* When fb runs far above ref, as when the output overshoots at power-up, the
* output cascode turns off and y climbs towards the tail. XMBD then pulls a few
* uA through XMBP, and XMBO lifts out far faster than Ro_p and the lead-lag
* capacitors allow. In regulation y sits near 0.4 V and XMBD is off.
XMBD   bd   y    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few uA once y passes 1 V, pA at 0.4 V
XMBP   bd   bd   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1  l=1  nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode
XMBO   out  bd   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=1  nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times XMBD into out

.ends isagate_ea
