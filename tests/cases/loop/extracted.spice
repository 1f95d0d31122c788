* ---------------------------------------------------------------------------
* extracted.spice  net X in pieces, with gates reached through subcircuits
* ---------------------------------------------------------------------------

.subckt mixed A B VSS
XM1 B A VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
XM2 A B VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
.ends mixed

.subckt gates_only IN OUT VSS
XM3 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
.ends gates_only

.subckt moccii VDD VSS IBIAS Y X ZP ZM1 ZM2
R1 X X__1 10
R2 X__1 X__2 10
C1 X__2 VSS 1f
X1 X__1 ZP VSS mixed
X2 X__2 ZM1 VSS gates_only
XM4 ZM2 X__2 VSS VSS sky130_fd_pr__nfet_01v8 L=1
+ W=1
XM5 X Y VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1
.ends moccii
