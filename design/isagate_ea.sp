* ==============================================================================
* isagate_ea.sp                      Folded-cascode error amplifier
* ==============================================================================

.subckt isagate_ea vin gnd ref ss fb out ibn ibp

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
XMPB   ibn  ibn  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=2 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA reference diode
XMCN   ibp  ibp  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=6 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode gate, narrow so it sits a Vdsat above the cascodes
XMT    tail ibn  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=64 l=2 nf=16 ad=9.28 as=10.4 pd=73.8 ps=83.5 $ 16 uA tail
XMA    p    ibn  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=12 l=4 nf=3  ad=2.32 as=3.48 pd=18.3 ps=27.4 $ three units of 0.45 uA set both cascode currents

* ------------------------------------------------------------------------------
* Input pair
* ------------------------------------------------------------------------------
* fb sits on the diode side of the folding mirror, so out rises with fb.
* The reference side holds two devices, and the lower gate of ref and ss
* takes the tail, so the loop regulates fb to the lower of the two. XMDV
* balances XMSS on the fb side and is held off by its gate at vin.
XMFB   x    fb   tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=8  ad=11.6 as=13.1 pd=84.6 ps=95.3 $ weak inversion at 8 uA, gm near 150 uS
XMDV   x    vin  tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=8  ad=11.6 as=13.1 pd=84.6 ps=95.3 $ copy of XMFB, always off
XMRF   y    ref  tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=8  ad=11.6 as=13.1 pd=84.6 ps=95.3 $ copy of XMFB
XMSS   y    ss   tail tail sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=8  ad=11.6 as=13.1 pd=84.6 ps=95.3 $ soft-start device, copy of XMRF

* ------------------------------------------------------------------------------
* Folding mirror and cascodes
* ------------------------------------------------------------------------------
XMBX   x    p    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=2  ad=2.32 as=4.64 pd=17.2 ps=34.3 $ 8.5 uA, saturated at the 0.25 V left under the cascode
XMBY   y    p    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 nf=2  ad=2.32 as=4.64 pd=17.2 ps=34.3 $ copy of XMBX
XMCX   p    ibp  x    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=1 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.35 uA, wide for a low Vgs and a low output floor
XMCY   out  ibp  y    gnd  sky130_fd_pr__nfet_g5v0d10v5 w=4  l=1 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of XMCX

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
XMSK   t2   ibp  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1  l=6 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1 uA through the diodes, copy of XMCN
XRO1   t2   r1   vin       sky130_fd_pr__res_high_po w=0.35 l=430                                       $ Ro_p, 1.6 MOhm in four parts
XRO2   r1   r2   vin       sky130_fd_pr__res_high_po w=0.35 l=430
XRO3   r2   r3   vin       sky130_fd_pr__res_high_po w=0.35 l=430
XRO4   r3   out  vin       sky130_fd_pr__res_high_po w=0.35 l=430
XMC    out  ibn  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=8  l=4 nf=2  ad=1.16 as=2.32 pd=9.16 ps=18.3 $ two units into out, Ro_p carries the third

* ------------------------------------------------------------------------------
* Slew boost
* ------------------------------------------------------------------------------
* When fb runs far above ref, as when the output overshoots at power-up, the
* output cascode turns off and y climbs towards the tail. XMBD then pulls a few
* uA through XMBP, and XMBO lifts out far faster than Ro_p and the lead-lag
* capacitors allow. In regulation y sits near 0.3 V and XMBD is off.
XMBD   bd   y    gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few uA once y passes 1 V, pA at 0.3 V
XMBP   bd   bd   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1  l=1 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror diode
XMBO   out  bd   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=4  l=1 nf=1  ad=1.16 as=1.16 pd=8.58 ps=8.58 $ four times XMBD into out

* ------------------------------------------------------------------------------
* Lead-lag sections
* ------------------------------------------------------------------------------
* Each section drops the load impedance by about three, so the gain near the
* crossover is about 25 while the DC gain stays above 200. The sections sit a
* factor of 25 apart. With the first one near 10 kHz and the second near
* 100 kHz their lags overlapped, and the phase margin fell to 49 degrees at
* 50 to 200 uA, where the crossover passes 15 to 35 kHz.
XRZ1   out  z1   vin       sky130_fd_pr__res_high_po w=0.35 l=859                                       $ 800 kOhm, zero near 24 kHz
XCZ1A  z1   vin            sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5                                      $ 8.1 pF in five units, pole near 8 kHz
XCZ1B  z1   vin            sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCZ1C  z1   vin            sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCZ1D  z1   vin            sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XCZ1E  z1   vin            sky130_fd_pr__cap_mim_m3_1 w=28.5 l=28.5
XRZ2   out  z2   vin       sky130_fd_pr__res_high_po w=0.35 l=286                                       $ 267 kOhm, zero near 590 kHz
XCZ2   z2   vin            sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6                                      $ 1 pF, pole near 200 kHz

.ends isagate_ea
