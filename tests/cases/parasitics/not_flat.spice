* ---------------------------------------------------------------------------
* not_flat.spice  net X reaching into a subcircuit of its own
* ---------------------------------------------------------------------------

.subckt inner A B
Cw0 A B 5e-15
.ends inner

.subckt moccii VDD VSS IBIAS Y X ZP ZM1 ZM2
Cw0 X 0 2e-15
X0 X Y inner
.ends moccii
