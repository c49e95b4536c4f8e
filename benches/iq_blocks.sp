* iq_blocks: isagate VIN current of each block at no load
* ==============================================================================
* iq_blocks.sp                       Supply current of each block, no load
* ==============================================================================
* The regulator's blocks are placed one by one, each on its own zero-volt
* source from VIN, with the comparator and the level shifters idle. The pass
* device's current is the ladder's.

.include $ROOT/design/isagate_core.sp

* ------------------------------------------------------------------------------
* Supplies, reference and tester target
* ------------------------------------------------------------------------------
VIN    vin    0      {vdd}
VBIAS  vin    v_bias 0
VCORE_ vin    v_core 0
VPASS  vin    v_pass 0
VSS    vin    v_ss   0
VLIM   vin    v_lim  0
VCMP   vin    v_cmp  0
VLS    vin    v_ls   0
VCORE  vcore  0      {vcore}
VREF   vref_s 0      1.2
RREF   vref_s vref   10k
VTGT   vtgt_s 0      1.2024
RTGT   vtgt_s vtgt   10k

* ------------------------------------------------------------------------------
* Blocks, trim code 16, comparator disabled
* ------------------------------------------------------------------------------
XBIAS  v_bias 0 ibn_ea ibp_ea ibn_buf ibp_buf ibn_cmp ok pbias                isagate_bias
XCORE  v_core 0 vref ss fb vea gate ibn_ea ibp_ea ibn_buf ibp_buf ok dis isense isagate_core
XPASS  v_pass 0 gate dis vout isense                                          isagate_pass
XSS    v_ss vcore 0 ok pbias vref fb pg ss ready                              isagate_softstart
XLIM   v_lim 0 isense vea pbias                                               isagate_limit
XLAD   vout fb sense pg 0 s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b                 isagate_ladder
XLS4   v_ls vcore 0 vcore s4  s4b  isagate_level_shifter
XLS3   v_ls vcore 0 0     s3  s3b  isagate_level_shifter
XLS2   v_ls vcore 0 0     s2  s2b  isagate_level_shifter
XLS1   v_ls vcore 0 0     s1  s1b  isagate_level_shifter
XLS0   v_ls vcore 0 0     s0  s0b  isagate_level_shifter
XLSEN  v_ls vcore 0 0     en  enb  isagate_level_shifter
XLSCLK v_ls vcore 0 0     clk clkb isagate_level_shifter
XCMP   v_cmp vcore 0 sense vtgt clk clkb en enb ibn_cmp cmp_out              isagate_comparator
COUT   vout   vesr 1u
RESR   vesr   0    0.05
CCMP   cmp_out 0   5f
CREADY ready   0   5f

* wire loads of the regulator level
CWGATE   gate    0 200f
CWISENSE isense  0 20f
CWPBIAS  pbias   0 20f

* start the solver near the regulated state
.include $ROOT/benches/start_state.sp
XSTATE   vout fb fb sense gate vea ss ok isagate_regulated_state
XOKSTART xbias.guard xbias.ready isagate_ok_start

.control
* A failed operating point stops the run instead of falling back to a transient.
optran 1 1 1 0 1u 0
save i(VIN) i(VBIAS) i(VCORE_) i(VPASS) i(VSS) i(VLIM) i(VCMP) i(VLS) vout
tran 50n 100u
meas tran total_a  avg i(VIN)    from=60u to=100u
meas tran bias_a   avg i(VBIAS)  from=60u to=100u
meas tran core_a   avg i(VCORE_) from=60u to=100u
meas tran pass_a   avg i(VPASS)  from=60u to=100u
meas tran ss_a     avg i(VSS)    from=60u to=100u
meas tran limit_a  avg i(VLIM)   from=60u to=100u
meas tran cmp_a    avg i(VCMP)   from=60u to=100u
meas tran ls_a     avg i(VLS)    from=60u to=100u
let total_ua = -total_a*1e6
let bias_ua = bias_a*1e6
let core_ua = core_a*1e6
let ladder_ua = pass_a*1e6
let softstart_ua = ss_a*1e6
let limit_ua = limit_a*1e6
let comparator_off_ua = cmp_a*1e6
let shifters_ua = ls_a*1e6
print total_ua bias_ua core_ua ladder_ua softstart_ua limit_ua comparator_off_ua shifters_ua
.endc

.end
