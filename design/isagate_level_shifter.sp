* ==============================================================================
* isagate_level_shifter.sp           VCORE to VIN logic level shifter
* ==============================================================================

.subckt isagate_level_shifter vin vcore gnd in out outb

* ------------------------------------------------------------------------------
* Input inverter on VCORE
* ------------------------------------------------------------------------------
xmip  inb  in   vcore vcore sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the NMOS, 5 V PMOS is weak at 1.62 V
xmin  inb  in   gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one pull-down gate only

* ------------------------------------------------------------------------------
* Pull-down pair
* ------------------------------------------------------------------------------
xmn1  outb in   gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ outsinks the pull-up with 0.6 V overdrive
xmn2  out  inb  gnd   gnd   sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ copy of xmn1

* ------------------------------------------------------------------------------
* Cross-coupled pull-up
* ------------------------------------------------------------------------------
* The pull-ups are long and narrow to limit their current. At ss, -40 C,
* VIN 5.5 V and VCORE 1.62 V they still carry several times less than the
* pull-downs, so the latch flips at the strongest PMOS against the weakest NMOS.
xmp1  outb out  vin   vin   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ current limit, see above
xmp2  out  outb vin   vin   sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4   ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of xmp1

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
cwinb inb  gnd 2f
cwout out  gnd 3f
cwob  outb gnd 3f

.ends isagate_level_shifter
