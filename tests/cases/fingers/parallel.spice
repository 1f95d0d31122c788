* ---------------------------------------------------------------------------
* parallel.spice  fingers in parallel, one written the other way round
* ---------------------------------------------------------------------------
.subckt moccii VDD VSS IBIAS Y X ZP ZM1 ZM2
X0 X Y VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X1 VSS Y X VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.5
X2 X Y VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.5
X3 X Y VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=1
X4 ZP IBIAS VDD VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29
+ ps=2.58 w=1 l=1
X5 ZP IBIAS VDD VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=1
Cw0 X VSS 1.2f
.ends moccii
