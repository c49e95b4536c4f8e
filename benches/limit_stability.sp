* limit_stability: isagate current-limit loop broken at its output into vea
* ==============================================================================
* limit_stability.sp                 Limit loop gain and phase margin
* ==============================================================================
* The limit drives vea from a current source and vea is not a low impedance,
* so the return ratio comes from a voltage and a current injection
* (Middlebrook's double injection): T = (Tv*Ti - 1)/(Tv + Ti + 2).

.include $ROOT/design/isagate_core.sp
.include $ROOT/design/isagate_regulator.sp
.include $ROOT/benches/sweep_hold.sp

.param cout  = 1u
.param esr   = 0.05

* supplies and load, a conductance of 1 S a volt of VGLOAD
VIN    vin   0 {vdd}
VCORE  vcore 0 {vcore}
VGLOAD gload 0 0
BLOAD  vout  0 I = v(vout)*v(gload)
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

* regulator with the limit's output on its own node lo
XREG   vin 0 vout vref vcore ready tap fb lo vea sense ibn_cmp s4 s4b s3 s3b s2 s2b s1 s1b s0 s0b
+      isagate_regulator

* loop breaks: limit output to vea, ladder tap to the amplifier input
VINJ   lo  vea DC 0 AC 0
IINJ   0   vea DC 0 AC 0
VFB    fb  tap DC 0 AC 0

* start the solver near the regulated state
.include $ROOT/benches/regulator_start.sp

.control
* A failed operating point stops the run instead of falling back to a transient.
optran 1 1 1 0 1u 0
save vout gload vea lo xreg.gate tap fb i(VINJ)

* ------------------------------------------------------------------------------
* Knee, from a near short down to no load
* ------------------------------------------------------------------------------
dc VGLOAD 0.5 0 -0.5m
let iload = v(vout)*v(gload)
meas dc vout_0ma find v(vout) at=0
let vout_onset = 0.99*vout_0ma
meas dc g_knee when v(vout)=1.62 cross=last
meas dc g_onset when v(vout)=vout_onset cross=last
meas dc ilim_50ma find i(VINJ) when iload=50m
let knee_ma = 1.62*g_knee*1000
let onset_ma = vout_onset*g_onset*1000
let ilim_50ma_ua = ilim_50ma*1e6
let g_past = 1.1*g_knee
print knee_ma onset_ma ilim_50ma_ua
set g_past = $&g_past
set g_onset = $&g_onset

* ------------------------------------------------------------------------------
* Limit loop into a short (20 S) and 10% past the knee
* ------------------------------------------------------------------------------
alter @VGLOAD[dc] = 20
alter @VINJ[acmag] = 1
ac dec 20 100 1G
let tv_short = -v(lo)/v(vea)

alter @VINJ[acmag] = 0
alter @IINJ[acmag] = 1
ac dec 20 100 1G
let ti_short = -i(VINJ)/(i(VINJ) + 1)
let t_short = (ac1.tv_short*ti_short - 1)/(ac1.tv_short + ti_short + 2)

alter @VGLOAD[dc] = $g_past
alter @IINJ[acmag] = 0
alter @VINJ[acmag] = 1
ac dec 20 100 1G
let tv_past = -v(lo)/v(vea)

alter @VINJ[acmag] = 0
alter @IINJ[acmag] = 1
ac dec 20 100 1G
let ti_past = -i(VINJ)/(i(VINJ) + 1)
let t_past = (ac3.tv_past*ti_past - 1)/(ac3.tv_past + ti_past + 2)
let t_short = ac2.t_short

let mag_short = mag(t_short)
let ph_short = 180/pi*cph(t_short)
let ph_short = ph_short - 360*floor((ph_short[0] + 180)/360)
meas ac cross_short when mag_short=1 cross=last
meas ac phase_short find ph_short at=cross_short
meas ac gain_short_dc find mag_short at=100
let pm_short_deg = 180 + phase_short

let mag_past = mag(t_past)
let ph_past = 180/pi*cph(t_past)
let ph_past = ph_past - 360*floor((ph_past[0] + 180)/360)
meas ac cross_past when mag_past=1 cross=last
meas ac phase_past find ph_past at=cross_past
meas ac gain_past_dc find mag_past at=100
let pm_past_deg = 180 + phase_past

print cross_short gain_short_dc pm_short_deg
print cross_past gain_past_dc pm_past_deg
let pm_min_deg = min(pm_short_deg, pm_past_deg)
print pm_min_deg

* ------------------------------------------------------------------------------
* Main loop where the limit sets in, VOUT 1% low
* ------------------------------------------------------------------------------
alter @VGLOAD[dc] = $g_onset
alter @IINJ[acmag] = 0
alter @VFB[acmag] = 1
ac dec 20 100 1G
let loop = -v(tap)/v(fb)
let loop_mag = mag(loop)
let loop_ph = 180/pi*cph(loop)
let loop_ph = loop_ph - 360*floor((loop_ph[0] + 180)/360)
meas ac main_cross when loop_mag=1 cross=last
meas ac main_phase find loop_ph at=main_cross
let main_pm_onset_deg = 180 + main_phase
print main_cross main_pm_onset_deg

* ------------------------------------------------------------------------------
* Limit output against the amplifier's sink, into a short (20 S)
* ------------------------------------------------------------------------------
* In the short the amplifier sinks all it can, and the limit holds vea with
* exactly that current. A sink far larger than the limit's then pulls vea
* down, so the limit gives its most.
alter @VGLOAD[dc] = 20
op
let ea_sink = i(VINJ)*1e6
set ea_sink = $&ea_sink
alter @IINJ[dc] = -300u
op
let ea_sink_ua = $ea_sink
let limit_max_ua = i(VINJ)*1e6
alter @IINJ[dc] = 0
let limit_over_sink = limit_max_ua/ea_sink_ua
print ea_sink_ua limit_max_ua limit_over_sink
.endc

.end
