* stability: isagate loop gain broken at the feedback node
* ==============================================================================
* stability.sp                       Loop gain, phase margin and inner poles
* ==============================================================================
* The loop is broken between the ladder's selected tap and the amplifier input.
* The amplifier input is a gate, so series voltage injection gives the return
* ratio directly: T = -v(tap)/v(fb). A second run drives a current into vea,
* and with the amplifier's transfer from the first it gives the impedance at
* vea with fb held, whose pole is the amplifier-output pole.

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
CREADY  ready   0 5f

* regulator with the loop broken
XREG   vin 0 vout vref vcore ready tap fb vea vea sense ibn_cmp s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b
+      isagate_regulator
VINJ   fb tap DC 0 AC 1
IPRB   0  vea DC 0 AC 0

* start the solver near the regulated state
.include $ROOT/benches/regulator_start.sp

.control
* A failed operating point stops the run instead of falling back to a transient.
optran 1 1 1 0 1u 0
save vout tap fb vea xreg.gate
op
print v(vout) v(vea) v(xreg.gate)
ac dec 40 1 1G

* loop gain
let loop = -v(tap)/v(fb)
let loop_mag = mag(loop)
let loop_ph = 180/pi*cph(loop)
let ph_dc = loop_ph[0]
let wrap = 360*floor((ph_dc + 180)/360)
let loop_ph = loop_ph - wrap
meas ac crossover when loop_mag=1 cross=1
meas ac crossover_last when loop_mag=1 cross=last
meas ac ph_first find loop_ph at=crossover
meas ac ph_last find loop_ph at=crossover_last
let pm_first = 180 + ph_first
let pm_last = 180 + ph_last
let pm_min_deg = min(pm_first, pm_last)
meas ac loop_dc_db find vdb(loop) at=1

* gate pole, from amplifier output to pass gate
let gate_gain = mag(v(xreg.gate)/v(vea))
meas ac gate_dc find gate_gain at=10
let gate_3db = gate_dc/sqrt(2)
meas ac gate_pole when gate_gain=gate_3db fall=1
let gate_pole_ratio = gate_pole/crossover

* amplifier gain
let ea_gain = mag(v(vea)/v(fb))
meas ac ea_gain_dc find ea_gain at=1
meas ac ea_gain_cross find ea_gain at=crossover

* feedback node lag at the crossover
let fb_phase = 180/pi*cph(v(tap)/v(vout))
meas ac fb_lag_deg find fb_phase at=crossover

print pm_min_deg gate_pole_ratio crossover ea_gain_cross

* loop gain for the datasheet plot
let loop_db = db(loop)
wrdata loop.txt loop_db loop_ph

* ------------------------------------------------------------------------------
* Amplifier-output pole
* ------------------------------------------------------------------------------
* With the current injected, v(vea) = Z + H*v(fb), where H = v(vea)/v(fb) of
* the first run, so Z is the impedance at vea with fb held. Its phase passes
* -45 degrees at the pole of the resistance and capacitance at vea, and R and
* C are read there. The lead-lag lag stays well short of 45 degrees, so the
* last falling crossing is that pole.
let ea_transfer = v(vea)/v(fb)
alter @VINJ[acmag] = 0
alter @IPRB[acmag] = 1
ac dec 40 1 1G
let vea_z = v(vea) - ac1.ea_transfer*v(fb)
let vea_z_ph = 180/pi*cph(vea_z)
meas ac ea_pole when vea_z_ph=-45 fall=last
let vea_g_all = real(1/vea_z)
meas ac vea_g find vea_g_all at=ea_pole
let ea_pole_ratio = ea_pole/ac1.crossover
let vea_r_kohm = 1e-3/vea_g
let vea_c_ff = vea_g/(2*pi*ea_pole)*1e15
print ea_pole_ratio vea_r_kohm vea_c_ff
.endc

.end
