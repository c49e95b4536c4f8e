* ==============================================================================
* isagate_fixture.sp                 Macro with its tester sources
* ==============================================================================
* Included by the testbenches. The bench itself supplies VIN (node vin) and the
* output load (node vout). Trim code, enable and clock come from the logic
* supply through the driver resistance of a standard cell.

.include $ROOT/design/isagate_core.sp
.include $ROOT/design/isagate_regulator.sp
.include $ROOT/design/isagate_top.sp

* trim code
.param code = 16
.param bit4 = {floor(code/16)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit0 = {code - 2*floor(code/2)}

* logic supply and drivers
VCORE   vcore    0 {vcore}
VTRIM4  trim4_s  0 {vcore*bit4}
VTRIM3  trim3_s  0 {vcore*bit3}
VTRIM2  trim2_s  0 {vcore*bit2}
VTRIM1  trim1_s  0 {vcore*bit1}
VTRIM0  trim0_s  0 {vcore*bit0}
VEN     cmp_en_s 0 0
VCLK    cmp_clk_s 0 0
RTRIM4  trim4_s  trim4   1k
RTRIM3  trim3_s  trim3   1k
RTRIM2  trim2_s  trim2   1k
RTRIM1  trim1_s  trim1   1k
RTRIM0  trim0_s  trim0   1k
REN     cmp_en_s cmp_en  1k
RCLK    cmp_clk_s cmp_clk 1k

* reference and tester target
VREF    vref_s   0 1.2
VTGT    vtgt_s   0 1.2024
RREF    vref_s   vref    10k
RTGT    vtgt_s   vtgt    10k

XDUT vin 0 vout vref vcore trim4 trim3 trim2 trim1 trim0 cmp_en cmp_clk vtgt cmp_out ready
+    isagate_top

* logic input on the comparator output
CCMPOUT cmp_out 0 5f
CREADY  ready   0 5f

* The operating point can settle with the pass device off and the output
* floating near its target, so start the solver from the regulated state.
.include start_state.sp
XSTATE vout xdut.fb xdut.fb xdut.sense xdut.xreg.gate xdut.vea xdut.xreg.ss xdut.xreg.ok
+      isagate_regulated_state
