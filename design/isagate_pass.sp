* ==============================================================================
* isagate_pass.sp                    5 V PMOS pass device and output discharge
* ==============================================================================

.subckt isagate_pass vin gnd gate dis out isense

XMP  out  gate vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=10000 l=0.5 nf=200 ad=2900 as=2900 pd=10116 ps=10116  $ 10 mm carries 50 mA at Vsg 1.38 V (ss, 3.0 V, -40 C), 50 um fingers
XMS  isense gate vin vin sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ sense slice, 1/1000 of XMP, drawn in the middle of the array

* discharge
XMD  dsw  dis  gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=23.2 ps=46.4  $ 250 Ohm at 3.0 V, small against XRD
XRD  out  dsw  gnd       sky130_fd_pr__res_high_po w=2.85 l=10.5                                    $ 1.2 kOhm sets about 1.3 mA at 1.85 V over the supply range
CWDSW dsw gnd 5f

.ends isagate_pass
