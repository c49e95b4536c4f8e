* loop: isagate loop gain for the datasheet plot
* ==============================================================================
* loop.sp                            Loop gain written out for plotting
* ==============================================================================
* The loop is broken between the ladder's selected tap and the amplifier input.
* The amplifier input is a gate, so series voltage injection gives the return
* ratio directly: T = -v(tap)/v(fb).

.include $ROOT/design/isagate_core.sp
.include $ROOT/design/isagate_regulator.sp

.param cout  = 1u
.param esr   = 0.05
.param iload = 0

* supplies and load
VIN    vin   0 {vdd}
VCORE  vcore 0 {vcore}
ILOAD  vout  0 {iload}
COUT   vout  vesr {cout}
RESR   vesr  0 {esr}

* reference and tester target
VREF   vref_s 0 1.2
VTGT   vtgt_s 0 1.2024
RREF   vref_s vref 10k
RTGT   vtgt_s vtgt 10k

* trim code 16 from the logic supply, comparator idle
VTRIM4 trim4 0 {vcore}
XLS4   vin vcore 0 trim4 s4  s4b  isagate_level_shifter
XLS3   vin vcore 0 0     s3  s3b  isagate_level_shifter
XLS2   vin vcore 0 0     s2  s2b  isagate_level_shifter
XLS1   vin vcore 0 0     s1  s1b  isagate_level_shifter
XLS0   vin vcore 0 0     s0  s0b  isagate_level_shifter
XLSEN  vin vcore 0 0     en  enb  isagate_level_shifter
XLSCLK vin vcore 0 0     clk clkb isagate_level_shifter
XCMP   vin vcore 0 sense vtgt clk clkb en enb ibn_cmp cmp_out isagate_comparator
CCMPOUT cmp_out 0 5f

* regulator with the loop broken
XREG   vin 0 vout vref tap fb sense ibn_cmp s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b
+      isagate_regulator
VINJ   fb tap DC 0 AC 1

.control
save vout tap fb
op
ac dec 20 1 100Meg
let loop = -v(tap)/v(fb)
let loop_db = db(loop)
let loop_ph = 180/pi*cph(loop)
let wrap = 360*floor((loop_ph[0] + 180)/360)
let loop_ph = loop_ph - wrap
wrdata loop.txt loop_db loop_ph
let points = length(loop_db)
print points
.endc

.end
