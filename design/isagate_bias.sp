* ==============================================================================
* isagate_bias.sp                    PTAT beta-multiplier bias with start-up
* ==============================================================================

.subckt isagate_bias vin gnd ibn_ea ibp_ea ibn_buf ibp_buf ibn_cmp ok pd

* ------------------------------------------------------------------------------
* Beta-multiplier core
* ------------------------------------------------------------------------------
* The cascode gates sit one resistor drop above nb and below pd, so the core
* needs no bias branch of its own. The diode-side NMOS cascode is narrow on
* purpose. At very low current the cascodes lose their headroom, and with equal
* cascodes the loop gain fell below one there, so the core stalled near zero
* at 125 C until VIN reached 2.6 V.
xmn1  n1   nb   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=42   l=2 nf=6  ad=12.2 as=12.2 pd=87.5 ps=87.5 $ W/L 21 keeps 1 uA in weak inversion
xmn2  n2   nb   ns   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=336  l=2 nf=48 ad=97.4 as=97.4 pd=700  ps=700  $ eight units, n*Vt*ln(8) across xr1
xr1   ns   gnd  gnd       sky130_fd_pr__res_high_po w=0.35 l=80                                      $ 80 kOhm for 1 uA at 27 C
xmn1c nb   ncas n1   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=5.25 l=2 nf=1  ad=1.52 as=1.52 pd=11.1 ps=11.1 $ an eighth of xmn2c, see above
xmn2c pcas ncas n2   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=42   l=2 nf=6  ad=12.2 as=12.2 pd=87.5 ps=87.5 $ eight times xmn1c, so mn2 sees the Vds of mn1
xrn   ncas nb   gnd       sky130_fd_pr__res_high_po w=0.35 l=450                                     $ 0.45 V of cascode margin at 1 uA
xrp   pd   pcas gnd       sky130_fd_pr__res_high_po w=0.35 l=450                                     $ same as xrn
xmp1  p1   pd   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=5    l=4 nf=1  ad=1.45 as=1.45 pd=10.6 ps=10.6 $ unit PMOS, long L for matching
xmp1c pd   pcas p1   vin  sky130_fd_pr__pfet_g5v0d10v5 w=5    l=4 nf=1  ad=1.45 as=1.45 pd=10.6 ps=10.6 $ cascode, same as unit
xmp2  p2   pd   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=5    l=4 nf=1  ad=1.45 as=1.45 pd=10.6 ps=10.6 $ copy of xmp1
xmp2c ncas pcas p2   vin  sky130_fd_pr__pfet_g5v0d10v5 w=5    l=4 nf=1  ad=1.45 as=1.45 pd=10.6 ps=10.6 $ copy of xmp1c

* ------------------------------------------------------------------------------
* Outputs
* ------------------------------------------------------------------------------
xmo1  o1      nb   gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=42   l=2 nf=6 ad=12.2 as=12.2 pd=87.5 ps=87.5 $ 1:1 with xmn1
xmo1c ibn_ea  ncas o1  gnd sky130_fd_pr__nfet_g5v0d10v5 w=5.25 l=2 nf=1 ad=1.52 as=1.52 pd=11.1 ps=11.1 $ as xmn1c, so o1 equals n1
xmo2  o2      nb   gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=42   l=2 nf=6 ad=12.2 as=12.2 pd=87.5 ps=87.5 $ 1:1 with xmn1
xmo2c ibn_buf ncas o2  gnd sky130_fd_pr__nfet_g5v0d10v5 w=5.25 l=2 nf=1 ad=1.52 as=1.52 pd=11.1 ps=11.1 $ as xmn1c
xmo3  o3      nb   gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=42   l=2 nf=6 ad=12.2 as=12.2 pd=87.5 ps=87.5 $ 1:1 with xmn1
xmo3c ibn_cmp ncas o3  gnd sky130_fd_pr__nfet_g5v0d10v5 w=5.25 l=2 nf=1 ad=1.52 as=1.52 pd=11.1 ps=11.1 $ as xmn1c, ibn_cmp may sit at gnd
xmo4  o4      pd   vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5    l=4 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ 1:1 with xmp1
xmo4c ibp_ea  pcas o4  vin sky130_fd_pr__pfet_g5v0d10v5 w=5    l=4 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ as xmp1c
xmo5  o5      pd   vin vin sky130_fd_pr__pfet_g5v0d10v5 w=5    l=4 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ 1:1 with xmp1
xmo5c ibp_buf pcas o5  vin sky130_fd_pr__pfet_g5v0d10v5 w=5    l=4 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6 $ as xmp1c

* ------------------------------------------------------------------------------
* Start-up
* ------------------------------------------------------------------------------
* st is lifted by xck on a fast ramp and by xps on a slow one, and xms3 then
* pulls pd down. The core's own current at nb discharges st through xms2, and
* run, set through xpr, turns xps off. Once biased, st sits at gnd and run at
* VIN, so no device of this group conducts.
xck   vin  st   sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                                  $ 0.2 pF, several times the st junctions
xps   st   run  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4  nf=1 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ weak, loses to xms2 once the core runs
xms2  st   nb   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=42   l=2  nf=6 ad=12.2 as=12.2 pd=87.5 ps=87.5 $ 1:1 with xmn1
xms3  pd   st   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=1    l=1  nf=1 ad=0.29 as=0.29 pd=2.6  ps=2.6  $ pulls pd well below its biased level
xpr   run  pd   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=1    l=4  nf=1 ad=0.29 as=0.29 pd=2.6  ps=2.6  $ a fifth of xmp1
xnr   run  st   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ longest L, loses to xpr

* ------------------------------------------------------------------------------
* Supply monitor
* ------------------------------------------------------------------------------
* vy falls once VIN exceeds Vsg(xmd1) + I*R + Vgs(xmd5). The PTAT drop across
* xrd1 and xrd2 offsets the falling Vsg and Vgs. The monitor has no
* hysteresis, because a latch fed back from ok gave the whole regulator two
* DC solutions near the threshold and stalled its operating point.
xmd1  d1   d1   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=7    l=1  nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6 $ one Vsg of the threshold
xrd1  d1   hys  gnd       sky130_fd_pr__res_high_po w=0.35 l=1350                                    $ 1.35 MOhm, with xrd2 the rising threshold near 2.5 V
xrd2  hys  vx   gnd       sky130_fd_pr__res_high_po w=0.35 l=300                                     $ 0.3 MOhm, rest of the threshold divider
xmd3  vx   nb   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=21   l=2  nf=3 ad=6.1  as=6.1  pd=43.7 ps=43.7 $ half of xmn1, 0.5 uA
xmd4  vy   pd   vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8  nf=1 ad=0.12 as=0.12 pd=1.4  ps=1.4  $ 40 nA trip current
xmd5  vy   vx   gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=7    l=2  nf=1 ad=2.03 as=2.03 pd=14.6 ps=14.6 $ one Vgs of the threshold

* ------------------------------------------------------------------------------
* ok delay and driver
* ------------------------------------------------------------------------------
* ready charges only while the monitor current flows, which gives xpg about
* 1.8 V of Vsg, so leakage through xpd at a stalled core cannot raise it. ok is
* the NOR of st, vy and ready_n. xcok holds ok low on a fast ramp while VIN is
* still below the transistor thresholds.
xpg   guard vx    vin   vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1   nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ conducts only while the monitor current flows
xpd   ready pd    guard vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16  nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ 20 nA, ok 16 to 24 us after the core starts
xnd   ready st    gnd   gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1   nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ clears ready while st is high
xcd   ready gnd   sky130_fd_pr__cap_mim_m3_1 w=16 l=16                                                $ 0.5 pF of delay
xi1p  ready_n ready vin vin sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2   nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long, limits the crossing current
xi1n  ready_n ready gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2   nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ long, limits the crossing current
xo1p  nor1  st    vin   vin sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ NOR of three, pull-up stack
xo2p  nor2  vy    nor1  vin sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ as xo1p
xo3p  ok    ready_n nor2 vin sky130_fd_pr__pfet_g5v0d10v5 w=2   l=0.5 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ as xo1p
xo1n  ok    st    gnd   gnd sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ minimum pull-down
xo2n  ok    vy    gnd   gnd sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ minimum pull-down
xo3n  ok    ready_n gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ minimum pull-down
xcok  ok    gnd   sky130_fd_pr__cap_mim_m3_1 w=7 l=7                                                  $ 0.1 pF, outweighs the load's coupling to VIN

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cw1  nb      gnd 5f
cw2  pd      gnd 5f
cw3  ns      gnd 2f
cw4  ncas    gnd 3f
cw5  pcas    gnd 3f
cw6  n1      gnd 1f
cw7  n2      gnd 1f
cw8  p1      gnd 1f
cw9  p2      gnd 1f
cw10 o1      gnd 1f
cw11 o2      gnd 1f
cw12 o3      gnd 1f
cw13 o4      gnd 1f
cw14 o5      gnd 1f
cw15 st      gnd 2f
cw16 run     gnd 2f
cw17 d1      gnd 2f
cw18 hys     gnd 2f
cw19 vx      gnd 2f
cw20 vy      gnd 2f
cw21 guard   gnd 1f
cw22 ready   gnd 2f
cw23 ready_n gnd 2f
cw24 nor1    gnd 1f
cw25 nor2    gnd 1f

.ends isagate_bias
