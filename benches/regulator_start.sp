* ==============================================================================
* regulator_start.sp                 Operating point start of a broken loop
* ==============================================================================
* Included by the testbenches that solve the regulator (instance XREG, with
* tap and fb as separate nets) from an operating point and no power-up.

.include start_state.sp

XSTATE   vout fb tap sense xreg.gate vea xreg.ss xreg.ok isagate_regulated_state
XOKSTART xreg.xbias.guard xreg.xbias.ready isagate_ok_start
