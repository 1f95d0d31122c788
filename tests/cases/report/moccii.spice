* ---------------------------------------------------------------------------
* moccii.spice  extracted top cell with X and G counted by hand
* ---------------------------------------------------------------------------

* X to ground      3 + 2    = 5 fF
* X to G                      4 fF
* X to Y           1.5 + 1  = 2.5 fF
* X to ZP                     2 fF
* X to VDD                    1.2 fF
* X to ZM1                    0.8 fF
* X to ZM2                    0.3 fF, the sixth coupling, left out of the report
* X in all                    15.8 fF
* G to ground                 6 fF
* G to X                      4 fF
* G to VDD                    1 fF
* G in all                    11 fF
* Cw9 lies between two pieces of X, so it does not count.

.subckt moccii VDD VSS IBIAS Y X ZP ZM1 ZM2
X0 X__1 Y G VDD sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.29 as=0.29 ps=2.58 w=1 l=0.5
X1 G G VSS VSS sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=4
Rw0 X X__1 122.968
Rw1 G G__1 40.5
Rw2 Y Y__1 11.4858
Cw0 X 0 3e-15
Cw1 X__1 VSS 2e-15
Cw2 X G__1 4e-15
Cw3 X__1 Y 1.5e-15
Cw4 X Y__1 1e-15
Cw5 ZP X 2e-15
Cw6 X__1 VDD 1.2e-15
Cw7 X ZM1 0.8e-15
Cw8 X__1 ZM2 0.3e-15
Cw9 X X__1 9e-15
Cw10 G VSS 6e-15
Cw11 G__1 VDD 1e-15
.ends moccii
