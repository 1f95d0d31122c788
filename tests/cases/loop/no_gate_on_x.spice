* ---------------------------------------------------------------------------
* no_gate_on_x.spice  MOCCII whose OA inputs both sit on Y
* ---------------------------------------------------------------------------

.subckt moccii_pair X Y MIRROR G TAIL
XMOA1 MIRROR Y TAIL TAIL sky130_fd_pr__pfet_01v8 L=0.3 W=80 nf=16
XMOA2 G Y TAIL TAIL sky130_fd_pr__pfet_01v8 L=0.3 W=80 nf=16
.ends moccii_pair

.subckt moccii VDD VSS IBIAS Y X ZP ZM1 ZM2
x2 X Y MIRROR G TAIL moccii_pair
XMN1 X G VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=48 nf=24
XMPB2 X IBIAS VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=16 nf=16
XCCOMP G X sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 MF=1 m=1
.ends moccii
