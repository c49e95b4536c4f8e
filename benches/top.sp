* top: isagate from power-up through the trim search to 50 mA
* ==============================================================================
* top.sp                             Whole macro with the trim search in the loop
* ==============================================================================
* The trim search runs as compiled SystemVerilog in Icarus through d_cosim, on
* the same 1 MHz clock as the comparator. Its outputs reach the macro through
* the driver resistance of a standard cell.
*
* The start is given while the soft-start ramp is still running at every
* corner, so the search must hold it until READY. The 50 mA step and the end
* of the run follow done, because READY, and with it done, comes later at the
* slower corners.

.include $ROOT/design/isagate_core.sp
.include $ROOT/design/isagate_regulator.sp
.include $ROOT/design/isagate_top.sp

.param cout = 1u
.param esr  = 0.05
.param vtarget = 1.2024

* supplies and output
* The 10 mA trim load is a resistor, so it draws nothing before the output
* rises and needs no timing against the ramp.
VIN    vin   0 PWL(0 0 20u {vdd})
VCORE  vcore 0 {vcore}
RLOAD  vout  0 180
COUT   vout  vesr {cout}
RESR   vesr  0 {esr}

* reference and tester target
VREF   vref_s 0 1.2
VTGT   vtgt_s 0 {vtarget}
RREF   vref_s vref 10k
RTGT   vtgt_s vtgt 10k

* search clock, reset and start from the logic supply
VCLK   clk_s   0 PULSE(0 {vcore} 0.5u 5n 5n 495n 1u)
VRST   rst_s   0 PWL(0 0 30u 0 30.01u {vcore})
VSTART start_s 0 PWL(0 0 36.2u 0 36.21u {vcore} 38.2u {vcore} 38.21u 0)
RCLK   clk_s   cmp_clk 1k

* trim search
ADIN   [cmp_clk rst_s start_s ready cmp_out] [dclk drst dstart dready dcmp] to_digital
ASRCH  [dclk drst dstart dready dcmp] [d4 d3 d2 d1 d0 den dbusy ddone] trim_search
AOUT   [d4 d3 d2 d1 d0 den dbusy ddone] [trim4_s trim3_s trim2_s trim1_s trim0_s cmp_en_s busy done] to_analog
.model to_digital  adc_bridge in_low={vcore/2} in_high={vcore/2}
.model to_analog   dac_bridge out_low=0 out_high={vcore} t_rise=2n t_fall=2n
.model trim_search d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/isagate_trim.vvp"]
RTRIM4 trim4_s  trim4  1k
RTRIM3 trim3_s  trim3  1k
RTRIM2 trim2_s  trim2  1k
RTRIM1 trim1_s  trim1  1k
RTRIM0 trim0_s  trim0  1k
REN    cmp_en_s cmp_en 1k

* after done: 50 mA in all from 20 us later, with a 1 us edge, and the end at 100 us
ASTEPD ddone dstep step_delay
AENDD  ddone dend  end_delay
ASEQ   [dstep dend] [step_ctl end_ctl] to_ramp
.model step_delay  d_buffer rise_delay=20u fall_delay=1n
.model end_delay   d_buffer rise_delay=100u fall_delay=1n
.model to_ramp     dac_bridge out_low=0 out_high=1 t_rise=1u t_fall=1u
GSTEP  vout 0 step_ctl 0 40m
RSTEP  step_ctl 0 1meg
REND   end_ctl  0 1meg

XDUT vin 0 vout vref vcore trim4 trim3 trim2 trim1 trim0 cmp_en cmp_clk vtgt cmp_out ready
+    isagate_top
CCMPOUT cmp_out 0 5f
CREADY  ready   0 5f

.control
save vin vout start_s ready done cmp_en_s trim4_s trim3_s trim2_s trim1_s trim0_s xdut.xreg.ok end_ctl
stop when v(end_ctl) > 0.5
tran 20n 800u

let code = (v(trim4_s)*16 + v(trim3_s)*8 + v(trim2_s)*4 + v(trim1_s)*2 + v(trim0_s))/$&vcore_c
let done_level = v(done)/$&vcore_c
let ready_level = v(ready)/$&vcore_c
let start_level = v(start_s)/$&vcore_c
let ok_level = v(xdut.xreg.ok)/$&vdd_c
meas tran done_time when done_level=0.5 rise=1
meas tran start_time when start_level=0.5 rise=1
meas tran ok_time when ok_level=0.5 rise=1
meas tran ready_time when ready_level=0.5 rise=1
let code_time = done_time + 10u
let trim_from = done_time + 5u
let trim_to   = done_time + 20u
let full_from = done_time + 80u
let full_to   = done_time + 100u
meas tran final_code find code at=$&code_time
meas tran vout_10mA avg v(vout) from=$&trim_from to=$&trim_to
meas tran vout_50mA avg v(vout) from=$&full_from to=$&full_to
meas tran vout_peak_v max v(vout)
let error_pct = abs(vout_50mA/1.8 - 1)*100
let error_10mA_pct = abs(vout_10mA/1.8 - 1)*100
let done_us = done_time*1e6
let ok_us = ok_time*1e6
let ready_us = ready_time*1e6
let start_to_ready_us = (ready_time - start_time)*1e6
print final_code done_us error_10mA_pct ok_us ready_us start_to_ready_us

* VOUT from the comparator's enable to the first code step
let en_level = v(cmp_en_s)/$&vcore_c
let code_shift = abs(code - 16)
meas tran enable_time when en_level=0.5 rise=1
meas tran first_step_time when code_shift=0.5 rise=1 td=$&enable_time
meas tran vout_at_enable find v(vout) at=$&enable_time
meas tran vout_wake_high max v(vout) from=$&enable_time to=$&first_step_time
meas tran vout_wake_low min v(vout) from=$&enable_time to=$&first_step_time
let wake_shift_mv = max(vout_wake_high - vout_at_enable, vout_at_enable - vout_wake_low)*1000
print wake_shift_mv
print error_pct
.endc

.csparam vcore_c = {vcore}
.csparam vdd_c   = {vdd}

.end
