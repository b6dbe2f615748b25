* Stress deck whose top level names a subcircuit that is not defined
.subckt inner A B VDD VSS
XN1  A  B  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends inner
XTOP in out vdd 0 missing_cell
