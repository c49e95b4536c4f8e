* ==============================================================================
* isagate_limit.sp                   Output current limit
* ==============================================================================

.subckt isagate_limit vin gnd isense vea pbias

XMSD   isense isense gnd gnd sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ takes the sense slice's current

.ends isagate_limit
