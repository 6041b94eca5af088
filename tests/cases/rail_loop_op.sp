TIA rail loop, small-signal parameters of the loop's devices
* ==============================================================================
* tests/cases/rail_loop_op.sp        gm of the amplifier pair and pass device
* ==============================================================================
* The loop is closed at FB, as in the top cell. Device parameters need the
* schematic's device names.

.include $ROOT/views/bgr/iref_law.spice

.param iref_k = 1

* supplies and IREF
VDD   VDD   0  {vdd}
VSS   VSS   0  0
xlaw  LAW   VSS   iref_law
VLAW  LAW   0     0
FIR   0     IREF  VLAW  {iref_k}

* gain code 3, dark
VG1   G1    0  {vdd}
VG0   G0    0  {vdd}

xrail VDD   VSS   IREF  RAIL  FB  tia_rail
VRAIL RAIL  VDDA  0
VFB   FB    VDDA  0
xcore VDDA  VDD   VSS   IN    OUTP  OUTN  G1  G0  tia_core

.control
op
let gm_pair  = @m.xrail.xa2.msky130_fd_pr__nfet_01v8[gm]
let gm_pass  = @m.xrail.xpass.msky130_fd_pr__pfet_01v8[gm]
let gds_pass = @m.xrail.xpass.msky130_fd_pr__pfet_01v8[gds]
let vdda_v   = v(VDDA)
echo gm_pair = $&gm_pair
echo gm_pass = $&gm_pass
echo gds_pass = $&gds_pass
echo vdda_v = $&vdda_v
.endc

.end
