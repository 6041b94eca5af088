* ==============================================================================
* tests/cases/tia_core_inverters.sp        two self-biased inverters of set widths
* ==============================================================================
* The halves differ only in their NMOS width, wn_main on IN and OUTN and
* wn_replica on INR and OUTP, so the wider half has the lower trip point.

.subckt tia_core VDDA VDD VSS IN OUTP OUTN G1 G0
xmn    OUTN  IN    VSS   VSS   sky130_fd_pr__nfet_01v8 w={wn_main}    l=0.15
xmp    OUTN  IN    VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=10           l=0.15
Rf     IN    OUTN  5k
xmnr   OUTP  INR   VSS   VSS   sky130_fd_pr__nfet_01v8 w={wn_replica} l=0.15
xmpr   OUTP  INR   VDDA  VDDA  sky130_fd_pr__pfet_01v8 w=10           l=0.15
Rfr    INR   OUTP  5k
.ends
