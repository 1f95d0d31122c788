* ---------------------------------------------------------------------------
* mirror_mismatch.sp  current ratio of matched nfet_01v8 pairs under mismatch
* ---------------------------------------------------------------------------
* Each of the 40 pairs draws its own mismatch, so one run gives 40 samples.
* The gate voltage sets about 25 uA a device at tt, 27 C.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.option seed=1

.subckt pair gate drain
Vfirst drain  first  0
Vother drain  other  0
X1     first  gate   0  0  sky130_fd_pr__nfet_01v8  W=10  L=0.5  nf=1
X2     other  gate   0  0  sky130_fd_pr__nfet_01v8  W=10  L=0.5  nf=1
.ends pair

Vgate  gate   0  0.695
Vdrain drain  0  0.9
Xpair1   gate drain  pair
Xpair2   gate drain  pair
Xpair3   gate drain  pair
Xpair4   gate drain  pair
Xpair5   gate drain  pair
Xpair6   gate drain  pair
Xpair7   gate drain  pair
Xpair8   gate drain  pair
Xpair9   gate drain  pair
Xpair10  gate drain  pair
Xpair11  gate drain  pair
Xpair12  gate drain  pair
Xpair13  gate drain  pair
Xpair14  gate drain  pair
Xpair15  gate drain  pair
Xpair16  gate drain  pair
Xpair17  gate drain  pair
Xpair18  gate drain  pair
Xpair19  gate drain  pair
Xpair20  gate drain  pair
Xpair21  gate drain  pair
Xpair22  gate drain  pair
Xpair23  gate drain  pair
Xpair24  gate drain  pair
Xpair25  gate drain  pair
Xpair26  gate drain  pair
Xpair27  gate drain  pair
Xpair28  gate drain  pair
Xpair29  gate drain  pair
Xpair30  gate drain  pair
Xpair31  gate drain  pair
Xpair32  gate drain  pair
Xpair33  gate drain  pair
Xpair34  gate drain  pair
Xpair35  gate drain  pair
Xpair36  gate drain  pair
Xpair37  gate drain  pair
Xpair38  gate drain  pair
Xpair39  gate drain  pair
Xpair40  gate drain  pair

.control
set num_threads=1
op
let ratio = vector(40)
let first = vector(40)
let first[0] = v.xpair1.vfirst#branch
let ratio[0] = v.xpair1.vother#branch / v.xpair1.vfirst#branch - 1
let first[1] = v.xpair2.vfirst#branch
let ratio[1] = v.xpair2.vother#branch / v.xpair2.vfirst#branch - 1
let first[2] = v.xpair3.vfirst#branch
let ratio[2] = v.xpair3.vother#branch / v.xpair3.vfirst#branch - 1
let first[3] = v.xpair4.vfirst#branch
let ratio[3] = v.xpair4.vother#branch / v.xpair4.vfirst#branch - 1
let first[4] = v.xpair5.vfirst#branch
let ratio[4] = v.xpair5.vother#branch / v.xpair5.vfirst#branch - 1
let first[5] = v.xpair6.vfirst#branch
let ratio[5] = v.xpair6.vother#branch / v.xpair6.vfirst#branch - 1
let first[6] = v.xpair7.vfirst#branch
let ratio[6] = v.xpair7.vother#branch / v.xpair7.vfirst#branch - 1
let first[7] = v.xpair8.vfirst#branch
let ratio[7] = v.xpair8.vother#branch / v.xpair8.vfirst#branch - 1
let first[8] = v.xpair9.vfirst#branch
let ratio[8] = v.xpair9.vother#branch / v.xpair9.vfirst#branch - 1
let first[9] = v.xpair10.vfirst#branch
let ratio[9] = v.xpair10.vother#branch / v.xpair10.vfirst#branch - 1
let first[10] = v.xpair11.vfirst#branch
let ratio[10] = v.xpair11.vother#branch / v.xpair11.vfirst#branch - 1
let first[11] = v.xpair12.vfirst#branch
let ratio[11] = v.xpair12.vother#branch / v.xpair12.vfirst#branch - 1
let first[12] = v.xpair13.vfirst#branch
let ratio[12] = v.xpair13.vother#branch / v.xpair13.vfirst#branch - 1
let first[13] = v.xpair14.vfirst#branch
let ratio[13] = v.xpair14.vother#branch / v.xpair14.vfirst#branch - 1
let first[14] = v.xpair15.vfirst#branch
let ratio[14] = v.xpair15.vother#branch / v.xpair15.vfirst#branch - 1
let first[15] = v.xpair16.vfirst#branch
let ratio[15] = v.xpair16.vother#branch / v.xpair16.vfirst#branch - 1
let first[16] = v.xpair17.vfirst#branch
let ratio[16] = v.xpair17.vother#branch / v.xpair17.vfirst#branch - 1
let first[17] = v.xpair18.vfirst#branch
let ratio[17] = v.xpair18.vother#branch / v.xpair18.vfirst#branch - 1
let first[18] = v.xpair19.vfirst#branch
let ratio[18] = v.xpair19.vother#branch / v.xpair19.vfirst#branch - 1
let first[19] = v.xpair20.vfirst#branch
let ratio[19] = v.xpair20.vother#branch / v.xpair20.vfirst#branch - 1
let first[20] = v.xpair21.vfirst#branch
let ratio[20] = v.xpair21.vother#branch / v.xpair21.vfirst#branch - 1
let first[21] = v.xpair22.vfirst#branch
let ratio[21] = v.xpair22.vother#branch / v.xpair22.vfirst#branch - 1
let first[22] = v.xpair23.vfirst#branch
let ratio[22] = v.xpair23.vother#branch / v.xpair23.vfirst#branch - 1
let first[23] = v.xpair24.vfirst#branch
let ratio[23] = v.xpair24.vother#branch / v.xpair24.vfirst#branch - 1
let first[24] = v.xpair25.vfirst#branch
let ratio[24] = v.xpair25.vother#branch / v.xpair25.vfirst#branch - 1
let first[25] = v.xpair26.vfirst#branch
let ratio[25] = v.xpair26.vother#branch / v.xpair26.vfirst#branch - 1
let first[26] = v.xpair27.vfirst#branch
let ratio[26] = v.xpair27.vother#branch / v.xpair27.vfirst#branch - 1
let first[27] = v.xpair28.vfirst#branch
let ratio[27] = v.xpair28.vother#branch / v.xpair28.vfirst#branch - 1
let first[28] = v.xpair29.vfirst#branch
let ratio[28] = v.xpair29.vother#branch / v.xpair29.vfirst#branch - 1
let first[29] = v.xpair30.vfirst#branch
let ratio[29] = v.xpair30.vother#branch / v.xpair30.vfirst#branch - 1
let first[30] = v.xpair31.vfirst#branch
let ratio[30] = v.xpair31.vother#branch / v.xpair31.vfirst#branch - 1
let first[31] = v.xpair32.vfirst#branch
let ratio[31] = v.xpair32.vother#branch / v.xpair32.vfirst#branch - 1
let first[32] = v.xpair33.vfirst#branch
let ratio[32] = v.xpair33.vother#branch / v.xpair33.vfirst#branch - 1
let first[33] = v.xpair34.vfirst#branch
let ratio[33] = v.xpair34.vother#branch / v.xpair34.vfirst#branch - 1
let first[34] = v.xpair35.vfirst#branch
let ratio[34] = v.xpair35.vother#branch / v.xpair35.vfirst#branch - 1
let first[35] = v.xpair36.vfirst#branch
let ratio[35] = v.xpair36.vother#branch / v.xpair36.vfirst#branch - 1
let first[36] = v.xpair37.vfirst#branch
let ratio[36] = v.xpair37.vother#branch / v.xpair37.vfirst#branch - 1
let first[37] = v.xpair38.vfirst#branch
let ratio[37] = v.xpair38.vother#branch / v.xpair38.vfirst#branch - 1
let first[38] = v.xpair39.vfirst#branch
let ratio[38] = v.xpair39.vother#branch / v.xpair39.vfirst#branch - 1
let first[39] = v.xpair40.vfirst#branch
let ratio[39] = v.xpair40.vother#branch / v.xpair40.vfirst#branch - 1
let sigma = sqrt(mean((ratio - mean(ratio)) ^ 2))
let gm_over_id = @m.xpair1.x1.msky130_fd_pr__nfet_01v8[gm] / v.xpair1.vfirst#branch
let current_ua = mean(first) * 1e6
let ratio_sigma_pct = sigma * 100
let ratio_3sigma_pct = 3 * sigma * 100
let threshold_sigma_mv = sigma / gm_over_id * 1000
echo "current_ua = $&current_ua"
echo "gm_over_id = $&gm_over_id"
echo "ratio_sigma_pct = $&ratio_sigma_pct"
echo "ratio_3sigma_pct = $&ratio_3sigma_pct"
echo "threshold_sigma_mv = $&threshold_sigma_mv"
.endc
.end
