* ---------------------------------------------------------------------------
* hand.spice  net X in three pieces with capacitors counted by hand
* ---------------------------------------------------------------------------

* X to ground      2 + 3.5 + 1.5 = 7 fF
* X to Y           1.25 + 0.75   = 2 fF
* X to ZP                          0.6 fF
* X in all                         9.6 fF
* Cw5 lies between two pieces of X and Cw7 is off X, so neither counts.

.subckt moccii VDD VSS IBIAS Y X ZP ZM1 ZM2
X0 X__2 Y VDD VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58
+ w=1 l=0.5
X1 G G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
Rw0 X X__1 122.968
Rw1 X__1 X__2 11.4858
Rw2 Y Y__1 40.5
Cw0 X 0 2e-15
Cw1 X__1 VSS 3.5e-15
Cw2 X__2 VSS 1.5e-15
Cw3 X Y 1.25e-15
Cw4 X__2 Y__1 7.5e-16
Cw5 X X__1 4e-15
Cw6 X__1 ZP 6e-16
Cw7 Y VSS 9e-15
.ends moccii
