* ==============================================================================
* isagate_limit.sp                   Output current limit
* ==============================================================================

.subckt isagate_limit vin gnd isense vea pbias

* ------------------------------------------------------------------------------
* Sense mirror and threshold
* ------------------------------------------------------------------------------
* The mirror output is degenerated, so it carries (Vgs(XMSD) - Vgs(XMSM))/XRD.
* XMSD runs in strong inversion and XMSM in weak inversion, which makes the
* knee follow mu*(I*R)^2 of the PTAT threshold. XRD and the bias resistor are
* the same poly, so the resistor corner cancels, and the knee spreads about
* 1.4 times over the corners where the threshold current alone spreads 1.9.
* The threshold source is in series with the mirror, so the branch draws the
* lower of the two currents and nothing at no load.
XMSD   isense isense gnd  gnd  sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ 6 uA/um at the knee, strong inversion
XMSM   cmp    isense sm   gnd  sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8  as=5.8  pd=40.6 ps=40.6 $ weak inversion at 1 uA
XRD    sm     gnd    gnd       sky130_fd_pr__res_high_po w=0.35 l=232                                    $ 215 kOhm sets the knee, near 92 mA at tt
XMTH   cmp    pbias  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=6  l=4 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ 1.2 uA threshold, 1.2 times the bias unit
XCC    cmp    vin              sky130_fd_pr__cap_mim_m3_1 w=38 l=38                                      $ 2.8 pF, limit loop crosses near 0.5 to 1 MHz

* ------------------------------------------------------------------------------
* Output into vea
* ------------------------------------------------------------------------------
* XMOB caps the output at two to four times the amplifier's sink and carries
* nothing while XMOD is off. XMOD is the only device on vea.
XMOB   src    pbias  vin  vin  sky130_fd_pr__pfet_g5v0d10v5 w=45 l=1 nf=1 ad=13.1 as=13.1 pd=90.6 ps=90.6 $ 30 uA at ss_cold, 76 uA at ff_hot
XMOD   vea    cmp    src  vin  sky130_fd_pr__pfet_g5v0d10v5 w=2  l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 25 uA at 3.0 V with cmp at 0.4 V, 1.5 fF on vea

* ------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------
CWCMP  cmp    gnd 5f
CWSM   sm     gnd 2f
CWSRC  src    gnd 3f

.ends isagate_limit
