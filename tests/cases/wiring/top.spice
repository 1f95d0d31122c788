* ---------------------------------------------------------------------------
* top.spice  extracted top cell with its wiring counted by hand
* ---------------------------------------------------------------------------

* 0 to X     2 to 0, 1.5 to VDD and 0.5 to VSS     = 4 fF
* D1 to G    x1_d1 to g                             = 0.8 fF
* FN2 to G   fn2 to g and fn2__1 to G, 1.2 + 0.3    = 1.5 fF
* Cw6 joins the supplies, which pool as 0, and Cw7 lies inside X, so neither counts.

.subckt moccii VDD VSS IBIAS Y X ZP ZM1 ZM2
X0 X Y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5
Cw0 X 0 2e-15
Cw1 X__1 VDD 1.5e-15
Cw2 X VSS 0.5e-15
Cw3 x1_d1 g 0.8e-15
Cw4 fn2 g 1.2e-15
Cw5 fn2__1 G 0.3e-15
Cw6 VDD VSS 5e-15
Cw7 X X__1 1e-15
.ends moccii
