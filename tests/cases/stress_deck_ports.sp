* Stress deck whose instance gives three nodes to a cell of four ports
.subckt inner A B VDD VSS
XN1  A  B  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends inner
XTOP in out vdd inner
