* ==============================================================================
* isagate_core.sp                    Error amplifier and gate buffer, drawn core
* ==============================================================================

.subckt isagate_core vin gnd ref fb gate ibn_ea ibp_ea ibn_buf ibp_buf ok

XEA   vin gnd ref fb vea ibn_ea ibp_ea       isagate_ea
XBUF  vin gnd vea gate ibn_buf ibp_buf ok    isagate_buffer

* wire loads until drawn
CWVEA   vea  gnd 5f
CWGATE  gate gnd 20f

.ends isagate_core
