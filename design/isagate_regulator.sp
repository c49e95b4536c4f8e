* ==============================================================================
* isagate_regulator.sp               Bias, core, pass device and trim ladder
* ==============================================================================
* The ladder's selected tap and the amplifier's feedback input are separate
* ports, and so are the current limit's output and the amplifier's output, so
* that a stability testbench can break either loop. The top level joins each
* pair.

.subckt isagate_regulator vin gnd vout ref vcore ready tap fb lim vea sense ibn_cmp
+ s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b

XBIAS  vin gnd ibn_ea ibp_ea ibn_buf ibp_buf ibn_cmp ok pbias          isagate_bias
XCORE  vin gnd ref ss fb vea gate ibn_ea ibp_ea ibn_buf ibp_buf ok dis isense isagate_core
XPASS  vin gnd gate dis vout isense                                    isagate_pass
XSS    vin vcore gnd ok pbias ref fb pg ss ready                       isagate_softstart
XLIM   vin gnd isense lim pbias                                        isagate_limit
XLAD   vout tap sense pg gnd s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b       isagate_ladder

* wire loads
CWGATE   gate    gnd 200f
CWFB     fb      gnd 10f
CWSENSE  sense   gnd 10f
CWPG     pg      gnd 10f
CWIBEA   ibn_ea  gnd 20f
CWIPEA   ibp_ea  gnd 20f
CWIBBUF  ibn_buf gnd 20f
CWIPBUF  ibp_buf gnd 20f
CWOK     ok      gnd 10f
CWDIS    dis     gnd 10f
CWSS     ss      gnd 10f
CWVEA    vea     gnd 10f
CWISENSE isense  gnd 20f
CWPBIAS  pbias   gnd 20f

.ends isagate_regulator
