# Recorded attempts on the paper variant's misses

## 1 Purpose

The paper variant keeps the circuit of Fig. 3 of the paper, with the bias of
architecture section 2.4. Risks R1 and R2 of the architecture expect it to
miss rows. This record keeps each attempt on those misses, with its choices,
its predicted figures and the analysis, until three attempts show a row out
of reach or a row is met.

## 2 Attempt 1: the first sizing from the tables

### 2.1 Choices

The choices below are those of the [choices] table of sizing/moccii-paper.toml
at this attempt. Every device is sized by `make size` from them.

| group | gm/ID (1/V) | L (um) | finger width (um) |
|---|---|---|---|
| MN1 to MN4 | 14 | 4 | 2 |
| pMOS pair MOA1, MOA2 | 18 | 0.3 | 5 |
| mirror load MOA3, MOA4 | 16 | 4 | 2 |
| nMOS sink and mirrors | 20 | 0.5 | 2 |
| nMOS cascodes | 20 | 0.5 | 2 |
| pMOS sources and mirrors | 12 | 1 | 1 |
| pMOS cascodes | 12 | 0.5 | 1 |

The tail current is 2 uA, each bias branch carries IBIAS/8, and every biased
stack aims for 65 mV (MN and the sink cascode) or 75 mV (bottom devices of the
low-voltage cascodes) above V_DS,sat at tt_1v80_27C.

### 2.2 Predicted misses

The figures below are from `macro-conveyor predict moccii --variant paper` on
this sizing (build/paper/predicted.csv). Each row gives the value at
tt_1v80_27C, the worst corner and the number of the nine corners that miss.

| figure | limit | tt_1v80_27C | worst corner | worst | corners missed |
|---|---|---|---|---|---|
| gm_zp_us | 9.5 to 10.5 | 11.36 | ss_1v62_125C | 11.75 | 9 |
| gm_zm1_us, gm_zm2_us | -10.5 to -9.5 | -10.70 | ss_1v62_125C | -10.89 | 9 |
| match_zp_pct | <= 5 | 15.05 | ss_1v62_125C | 18.67 | 9 |
| match_zm_pct | <= 5 | 7.95 | ss_1v62_125C | 9.70 | 9 |
| input_top_v | >= VDD/2 + 0.3 | 0.946 | ss_1v62_m40C | 0.585 | 7 |
| input_bottom_v | <= VDD/2 - 0.3 | 0.379 | ss_1v62_125C | 0.689 | 2 |
| headroom_mv | >= 50 | -304.6 | ss_1v62_m40C | -555.9 | 9 |
| offset_3sigma_mv | <= 6 | 6.09 | ff_1v98_m40C | 6.20 | 5 |
| rx_ohm (stretch) | <= 200 | 156 | ss_1v62_125C | 242 | 2 |
| pm_deg | >= 45 | 53.5 | ss_1v62_125C | none found | 1 |
| bw_zp_mhz | >= 50 | 25.4 | ss_1v62_125C | 1.07 | 9 |
| bw_zm1_mhz, bw_zm2_mhz | >= 50 | 28.4 | ss_1v62_125C | 1.07 | 9 |
| peak_db (stretch) | <= 3 | 3.42 | ss_1v62_m40C | 4.62 | 5 |

The loop gain (T0 of 363 or more), the Y-to-X gain, the systematic offset and
the supply current (139.6 uA) hold at every corner. CCOMP from G to X, the
paper's placement, is a 4.5 um square cap_mim_m3_1 of 43.5 fF, sized for 50°
at every corner and Y.

### 2.3 Analysis

The transconductance rows miss by the output conductance of MN1. At 25 uA
and L = 4 um, g_ds of MN1 is 1.34 uS at tt_1v80_27C, so ZP sits at
1/Rx + g_ds = 11.36 uS and the ZM outputs at 1/Rx + g_ds/2. The matching rows
add this systematic error to the 3σ of the mirrors and miss for the same
reason. This is risk R1.

The input range misses at the top of the sweep. At ss_1v62_m40C the pMOS pair
needs V_SG of about 0.91 V at 1 uA a device, so the tail leaves saturation
above Y = 0.59 V against the 1.11 V of the sweep. The headroom row's worst
device is the tail MOA5 at the top of the sweep, for the same cause. This is
risk R2.

At the bottom of the sweep the headroom misses on MOA2, whose drain is node G.
G sits a V_GS of the 4 um MN1 (0.74 V at tt) above node S, so at
Y = VDD/2 - 0.3 V the pair's drain rises above its tail by less than its
V_DS,sat. MN1 itself loses its headroom at ss_1v62_125C with X at 0.51 V.

The offset misses narrowly at five corners, from the 24 um² pair devices
and the load.

The bandwidth misses everywhere. MN1 and MN2 at L = 4 um put about 2 pF on
G, so the loop's unity-gain frequency is 12.4 MHz at tt_1v80_27C. At
the bottom of the sweep at ss_1v62_125C the pair leaves saturation, the
loop gain falls under 1 and no margin is found there, which is counted as a
miss.

### 2.4 Next attempt

A shorter MN1 lowers G and frees the pair's bottom, but raises g_ds and moves
ZP further from 10 uS. A longer MN1 at the same gm/ID does not help: at
gm/ID = 14 /V the tables give g_ds of 1.41 uS at L = 4 um and 1.46 uS at
8 um. In stronger inversion, at gm/ID = 10 /V, the gm/ID report gives
0.84 uS to 0.86 uS at 8 um, which still leaves ZP near 10.85 uS, above
10.5 uS, and costs headroom. The second attempt is left to the paper
variant's next sizing issue.
