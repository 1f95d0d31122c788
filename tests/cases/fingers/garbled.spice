* ---------------------------------------------------------------------------
* garbled.spice  a finger width that is no number
* ---------------------------------------------------------------------------
.subckt moccii VDD VSS IBIAS Y X ZP ZM1 ZM2
X0 X Y VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2l l=0.5
.ends moccii
