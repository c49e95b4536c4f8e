* ==============================================================================
* isagate_core.sp                    Error amplifier and gate buffer, drawn core
* ==============================================================================

.include isagate_ea.sp
.include isagate_buffer.sp

.subckt isagate_core vin gnd ref ss fb vea gate ibn_ea ibp_ea ibn_buf ibp_buf ok dis isense

XEA   vin gnd ref ss fb vea ibn_ea ibp_ea       isagate_ea
XBUF  vin gnd vea gate ibn_buf ibp_buf ok dis isense isagate_buffer

.ends isagate_core
