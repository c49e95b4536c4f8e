* ==============================================================================
* isagate_pass.sp                                      5 V PMOS pass device
* ==============================================================================

.subckt isagate_pass vin gate out

XMP  out gate vin vin  sky130_fd_pr__pfet_g5v0d10v5 w=10000 l=0.5 nf=200 ad=2900 as=2900 pd=10116 ps=10116  $ 10 mm carries 50 mA at Vsg 1.38 V (ss, 3.0 V, -40 C), 50 um fingers

.ends isagate_pass
