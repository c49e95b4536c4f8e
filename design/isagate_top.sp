* ==============================================================================
* isagate_top.sp                     Trimmed 1.8 V regulator macro
* ==============================================================================

.subckt isagate_top VIN GND VOUT VREF VCORE TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ CMP_EN CMP_CLK VTGT CMP_OUT READY

* level shifters
XLS4    VIN VCORE GND TRIM4   s4  s4b  isagate_level_shifter
XLS3    VIN VCORE GND TRIM3   s3  s3b  isagate_level_shifter
XLS2    VIN VCORE GND TRIM2   s2  s2b  isagate_level_shifter
XLS1    VIN VCORE GND TRIM1   s1  s1b  isagate_level_shifter
XLS0    VIN VCORE GND TRIM0   s0  s0b  isagate_level_shifter
XLSEN   VIN VCORE GND CMP_EN  en  enb  isagate_level_shifter
XLSCLK  VIN VCORE GND CMP_CLK clk clkb isagate_level_shifter

* regulator, loop closed at fb
XREG  VIN GND VOUT VREF VCORE READY fb fb vea vea sense ibn_cmp
+     s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b isagate_regulator

* trim comparator
XCMP  VIN VCORE GND sense VTGT clk clkb en enb ibn_cmp CMP_OUT isagate_comparator

* wire loads of the trim bus
CWS4   s4   GND 15f
CWS4B  s4b  GND 15f
CWS3   s3   GND 15f
CWS3B  s3b  GND 15f
CWS2   s2   GND 15f
CWS2B  s2b  GND 15f
CWS1   s1   GND 15f
CWS1B  s1b  GND 15f
CWS0   s0   GND 15f
CWS0B  s0b  GND 15f
CWEN   en   GND 10f
CWENB  enb  GND 10f
CWCLK  clk  GND 10f
CWCLKB clkb GND 10f

.ends isagate_top
