* ==============================================================================
* tests/cases/tia_rail_fixed.sp        VDDA a fixed share of VDD, IREF sunk
* ==============================================================================
* The core stubs ignore VDDA, so this rail only closes the top cell.

.subckt tia_rail VDD VSS IREF VDDA FB
Riref  IREF  VSS   10k
Edda   VDDA  VSS   VDD  VSS  {1.75 / vdd}
.ends
