* ---------------------------------------------------------------------------
* garbled.spice  a capacitor on X whose value cannot be read
* ---------------------------------------------------------------------------

.subckt moccii VDD VSS IBIAS Y X ZP ZM1 ZM2
Rw0 X X__1 10
Cw0 X 0 2e-15
Cw1 X__1 VSS 3.12215e-l5
.ends moccii
