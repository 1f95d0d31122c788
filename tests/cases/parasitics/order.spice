* ---------------------------------------------------------------------------
* order.spice  largest coupling listed first on X, last on Y
* ---------------------------------------------------------------------------

.subckt moccii VDD VSS IBIAS Y X ZP ZM1 ZM2
Rw0 X X__1 10
Rw1 Y Y__1 10
Cw0 X ZP 3e-15
Cw1 X__1 ZM1 1e-15
Cw2 Y ZP 1e-15
Cw3 Y__1 ZM1 3e-15
.ends moccii
