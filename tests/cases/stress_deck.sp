* Stress deck: two levels of subcircuits around four MOS devices
.subckt inner A B VDD VSS
XN1  A  B  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
XP1  A  B  VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 $ inline comment
.ends inner
.subckt outer IN OUT VDD VSS
XI1  MID IN VDD VSS inner
XI2  OUT
+ MID VDD VSS inner
XR1  OUT VSS VSS sky130_fd_pr__res_high_po w=1.41 l=10.9
.ends outer
XTOP in out vdd 0 outer
