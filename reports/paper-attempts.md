# Recorded attempts on the paper variant's misses

## 1 Purpose

The paper variant keeps the circuit of Fig. 3 of the paper, with the bias of
architecture section 2.4. Risks R1 and R2 of the architecture expect it to
miss rows. This record keeps each attempt on those misses, with its choices,
its predicted figures and the analysis, until three attempts show a row out
of reach or a row is met.

Sections 2 to 5 read each bandwidth row as the first fall of 3 dB under the
output's 1 kHz value, the ac bench's reading at the time, so their bandwidth
figures are first falls. Section 6 gives the passbands that the
specification reads.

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
10.5 uS, and costs headroom. The second attempt, in section 3, takes
MN1 to MN4 into stronger inversion at 8 um.

## 3 Attempt 2: MN1 to MN4 in stronger inversion and long

### 3.1 Choices

Attempt 2 aims at risk R1, the output conductance of MN1. It changes only
the choices in the table below and keeps every other choice of attempt 1.

| choice | attempt 1 | attempt 2 |
|---|---|---|
| MN1 to MN4, gm/ID (1/V) | 14 | 8 |
| MN1 to MN4, L (um) | 4 | 8 |
| MN1 to MN4, finger width (um) | 2 | 2 |
| bias_fraction | 1/8 | 1/6 |

The gm/ID tables give the figures below for one MN device at 25 uA and
tt_1v80_27C, with V_DS = 0.6 V and V_SB = 0.3 V. They were looked up with the
project's table reader in the tables that `make size` reads.

| gm/ID (1/V) | L (um) | g_ds (uS) | V_GS (V) | V_DS,sat (V) |
|---|---|---|---|---|
| 14 | 4 | 1.35 | 0.739 | 0.130 |
| 10 | 8 | 1.07 | 0.794 | 0.179 |
| 8 | 8 | 0.92 | 0.844 | 0.219 |
| 6 | 8 | 0.82 | 0.922 | 0.282 |

gm/ID = 8 /V gives the lowest g_ds that the bias can hold. At a bias branch of
IBIAS/8, already gm/ID = 10 /V asks for a VB diode of 0.903 um at L = 8 um,
under the smallest 1 um that the generator draws, and `make size` stops. At
IBIAS/6 gm/ID = 8 /V fits, and gm/ID = 6 /V still asks for 0.8 um. The bias
fraction of 1/6 is therefore part of the attempt. The next exact fraction,
1/5, was tried in the prediction only. It runs more current through the same
smallest VB diode and puts node S at 0.350 V instead of 0.301 V at tt in the
prediction, so it was not simulated.

At the time of this attempt `make size` wrote the fraction back with six
digits, as 0.166667, which the next `make size` refused as not one over a
whole number. The sizing writer now writes fifteen digits.

From these choices `make size` gives MN1 to MN4 of 16 fingers of 2 um each
(W = 32 um) at L = 8 um, and a Miller CCOMP of 9.3 fF, a 2 um square.

### 3.2 Predicted figures

The figures below are from `macro-conveyor size moccii --variant paper`, run
by `make size` on attempt 2's choices. Each row gives the value at
tt_1v80_27C, the worst corner and the number of the nine corners that miss.

| figure | limit | tt_1v80_27C | worst corner | worst | corners missed |
|---|---|---|---|---|---|
| t0 | >= 199 | 346.5 | ss_1v62_125C | 53.9 | 2 |
| gain_yx | >= 0.995 | 0.9971 | ss_1v62_125C | 0.9818 | 2 |
| gm_zp_us | 9.5 to 10.5 | 10.94 | ss_1v62_125C | 12.01 | 9 |
| gm_zm1_us, gm_zm2_us | -10.5 to -9.5 | -10.48 | ss_1v62_125C | -10.94 | 6 |
| match_zp_pct | <= 5 | 10.17 | ss_1v62_125C | 20.73 | 9 |
| match_zm_pct | <= 5 | 5.32 | ss_1v62_125C | 9.83 | 8 |
| input_top_v | >= VDD/2 + 0.3 | 0.954 | ss_1v62_m40C | 0.586 | 7 |
| input_bottom_v | <= VDD/2 - 0.3 | 0.472 | ss_1v62_125C | 0.811 | 4 |
| headroom_mv | >= 50 | -301.8 | ss_1v62_125C | -611 | 9 |
| offset_3sigma_mv | <= 6 | 6.14 | ff_1v98_m40C | 6.27 | 5 |
| offset_systematic_mv (stretch) | -2 to 2 | 14.34 | ss_1v62_125C | 89.4 | 9 |
| rx_ohm (stretch) | <= 200 | 268 | ss_1v62_125C | 1559 | 9 |
| pm_deg | >= 45 | 67.6 | ss_1v62_125C | none found | 2 |
| bw_zp_mhz | >= 50 | 7.43 | ss_1v62_125C | 0.434 | 9 |
| bw_zm1_mhz, bw_zm2_mhz | >= 50 | 8.66 | ss_1v62_125C | 0.438 | 9 |
| peak_db (stretch) | <= 3 | 0.002 | ff_1v62_m40C | 0.65 | 0 |
| supply_ua | <= 160 | 143.5 | ss_1v98_m40C | 143.5 | 0 |

The prediction lowers ZP by 0.42 uS at tt and brings the ZM outputs inside
their window at tt, ss_1v98_125C and ff_1v98_125C. It also expects the pair
to lose the bottom of the sweep at 125 °C. The worst headroom there is MOA2
at the bottom, and at the other corners it is the tail MOA5 at the top.

### 3.3 Simulated figures

The figures below are from `signoff sim signoff/moccii.toml dc --schematic
-D variant=paper` and `signoff sim signoff/moccii.toml offset startup loop ac
--schematic -D variant=paper`, on attempt 2's sizing. ZM2 equals ZM1 at every
corner. "none" marks a run that gave no figure.

| corner | gm_zp (uS) | gm_zm1 (uS) | nonlin_zp (%) | nonlin_zm1 (%) | gain_yx | margin (degrees) | bw_zp (MHz) |
|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 11.10 | -10.52 | 5.79 | 2.85 | 0.9938 | 41.8 | 14.0 |
| ss_1v62_m40C | 11.51 | -10.80 | 8.15 | 4.06 | 1.0045 | none | 2.9 |
| ss_1v62_125C | 7.42 | -6.94 | 38.52 | 39.34 | 0.8699 | 44.7 | 10.8 |
| ss_1v98_m40C | 11.06 | -10.54 | 0.86 | 0.32 | 1.0023 | 37.7 | 15.3 |
| ss_1v98_125C | 10.11 | -9.62 | 17.29 | 18.61 | 0.9878 | 46.4 | 11.5 |
| ff_1v62_m40C | 11.30 | -10.66 | 4.10 | 1.99 | 1.0116 | 37.9 | 5.7 |
| ff_1v62_125C | 8.30 | -7.81 | 33.86 | 34.72 | 0.9621 | 44.2 | 11.6 |
| ff_1v98_m40C | 11.03 | -10.51 | 0.67 | 0.19 | 0.9977 | 36.9 | 17.5 |
| ff_1v98_125C | 10.46 | -10.00 | 10.18 | 11.46 | 0.9892 | 45.6 | 12.3 |

For comparison, the same two commands were run on attempt 1's sizing. They
gave the figures below, which equal those of the last sign-off of attempt 1.

| corner | gm_zp (uS) | gm_zm1 (uS) | nonlin_zp (%) | nonlin_zm1 (%) | gain_yx | margin (degrees) | bw_zp (MHz) |
|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 11.44 | -10.71 | 2.97 | 1.44 | 0.9961 | 29.2 | 25.7 |
| ss_1v62_m40C | 11.89 | -11.01 | 3.70 | 2.09 | 1.0081 | none | 4.1 |
| ss_1v62_125C | 10.50 | -9.60 | 20.28 | 22.73 | 0.9869 | 32.8 | 20.0 |
| ss_1v98_m40C | 11.48 | -10.76 | 1.15 | 0.46 | 1.0036 | 26.3 | 29.5 |
| ss_1v98_125C | 11.16 | -10.53 | 2.45 | 0.81 | 0.9931 | 31.4 | 21.1 |
| ff_1v62_m40C | 11.87 | -10.97 | 2.99 | 1.43 | 1.0142 | 29.2 | 9.0 |
| ff_1v62_125C | 10.79 | -9.93 | 16.16 | 18.48 | 0.9886 | 31.1 | 21.8 |
| ff_1v98_m40C | 11.54 | -10.78 | 1.08 | 0.42 | 0.9993 | 24.3 | 33.2 |
| ff_1v98_125C | 11.14 | -10.53 | 2.47 | 0.92 | 0.9933 | 29.7 | 22.6 |

The other rows of the same runs are listed below beside attempt 1. A range
gives the smallest and the largest value over the nine corners or the 40
mismatch samples.

| row | limit | attempt 1 | attempt 2 |
|---|---|---|---|
| supply_current | <= 160 uA | 135.3 to 143.4 uA, met | 141.1 to 146.3 uA, met |
| offset, ends of mean ± 3σ | within ±6 mV | 4.85 to 17.70 mV | 7.42 to 20.38 mV |
| startup | <= 10 us | no corner settles, 9.2 to 14.1 mV left at 20 us | no corner settles, 11.3 to 21.0 mV left at 20 us |
| offset_systematic (stretch) | -2 to 2 mV | 9.22 to 14.08 mV | 11.34 to 21.00 mV |
| gm_zp_mc | 9.5 to 10.5 uS | 11.20 to 11.72 uS, 40 outside | 10.91 to 11.57 uS, 40 outside |
| gm_zm1_mc | -10.5 to -9.5 uS | -10.89 to -10.59 uS, 40 outside | -10.77 to -10.42 uS, 30 outside |
| nonlin_zp_mc | <= 0.5 % | 2.17 to 5.57 % | 3.33 to 16.75 % |
| loop unity-gain frequency | none | 9.2 to 14.0 MHz | 1.17 to 8.96 MHz |
| peaking (stretch) | <= 3 dB | 25.8 to 28.7 dB | 24.5 to 30.4 dB |
| bw_spread (stretch) | <= 20 % | 0.09 to 13.1 %, met | 0.49 to 5.07 %, met |

### 3.4 Analysis

The lower g_ds moved the transconductances as expected at the typical
corner. ZP fell from 11.44 uS to 11.10 uS and ZM1 from -10.71 uS to
-10.52 uS. ZP still lies above 10.5 uS at seven corners. At tt and at the
-40 °C corners ZM1 stays 0.01 uS to 0.30 uS outside its window.

ZP and ZM1 fall inside their windows at ss_1v98_125C and ff_1v98_125C only
because the transfer bends there. Their ZP nonlinearity is 17.3 % and
10.2 %, so no corner holds a transconductance row and its linearity row
together.

The nonlinearity doubled at tt, from 2.97 % to 5.79 % on ZP. MN1 at
gm/ID = 8 /V and 8 um has a V_DS,sat of 0.22 V. At the bottom of the sweep it
keeps 66 mV above V_DS,sat (margin_mn1_mv of the dc bench at tt) against
148 mV in attempt 1, and there its g_ds rises steeply. The tables give
4.1 uS at V_DS = 0.3 V against 0.92 uS at 0.6 V.

At 125 °C and 1.62 V the conveyor loses the bottom of the sweep. V_GS of MN1
rose from 0.744 V to 0.836 V at tt in the sizing's operating point, G rises
with it, and the pair's drain MOA2 loses its room under the tail. The
prediction shows this as an input window of only 0.135 V at ss_1v62_125C,
from 0.811 V to 0.946 V. The dc bench gives 7.42 uS, 38.5 % and a gain of
0.870 there.

The loop's unity-gain frequency fell from 11.4 MHz to 1.17 MHz at tt, and
the margin rose to 36.9 to 46.4 degrees. It holds 45 degrees at two of the
eight corners that give a figure. At ss_1v62_m40C the loop gain at
Y = VDD/2 + 0.3 V is -25.8 dB at 1 kHz, so no margin is found, as in
attempt 1. The prediction gave 67.6 degrees at tt against 41.8 degrees
simulated.

The output bandwidths fell to 2.8 MHz to 17.5 MHz, against 4.1 MHz to
33.2 MHz in attempt 1. The systematic offset rose to 11.3 mV to 21.0 mV,
because G now sits further above the mirror node. The offset and startup
rows therefore miss by more than in attempt 1.

Attempt 2 meets no row that attempt 1 missed. Length and inversion level
alone do not remove R1. The lowest g_ds in the tables for a plain nfet_01v8
at 25 uA and L = 8 um is 0.82 uS at V_DS = 0.6 V (gm/ID = 5 to 6 /V), which
leaves ZP near 10.8 uS. It falls to 0.52 uS only at V_DS = 0.9 V, which MN1
sees only at the top of the sweep at tt, and at gm/ID = 4 /V. There V_GS is
1.08 V, which would lift G above the pair's tail at the bottom of the sweep.

## 4 Attempt 3: the pair's input window, with the load at G

### 4.1 Choices

Attempt 3 aims at risk R2, the top of the input range. It also sets the OA's
load so that the mirror node sits near G. Attempts 1 and 2 show the step
between the two drains as the cause of the systematic offset behind the
offset and startup misses. The table below lists the choices that differ
from attempt 1.

| choice | attempt 1 | attempt 3 |
|---|---|---|
| pMOS pair, gm/ID (1/V) | 18 | 22 |
| pMOS sources and mirrors, gm/ID (1/V) | 12 | 16 |
| tail_current_ua | 2 | 6 |
| mirror load, gm/ID (1/V) | 16 | 4 |
| mirror load, L (um) | 4 | 8 |
| mirror load, finger width (um) | 2 | 0.5 |

The pair's higher gm/ID lowers its V_SG. The tables give 0.621 V at
gm/ID = 22 /V against 0.712 V at 18 /V at tt, and 0.811 V against 1.120 V at
ss, -40 °C (5 um fingers, L = 0.3 um). The tail MOA5 belongs to the group of
pMOS sources and mirrors, whose gm/ID of 16 /V lowers the tail's V_SD,sat
from 0.144 V to 0.086 V at tt. The load of the smallest width, 1 um at
L = 8 um, gives a V_GS of 1.04 V at 3 uA at tt, near the 1.05 V of G. The
tail of 6 uA gives it those 3 uA.

MN1 to MN4 and the bias fraction are back at attempt 1's choices. Attempt 2
brought no row closer, and its higher G took the pair's room at the bottom
of the sweep. A lower V_SG moves the pair's whole window up, so at the bottom
the two add. The same pair, tail and load choices on attempt 2's MN1 were
predicted once, with `macro-conveyor size moccii --variant paper --root` on a
scratch copy of the sizing file. That prediction gave a loop gain of 16 at
ss_1v62_125C and a margin under 45 degrees at all nine corners, and it was
not simulated.

Three neighbours were also predicted and not simulated. A tail of 4 uA
leaves the load at 0.95 V and gave a systematic offset of 2.33 mV at tt and
11.3 mV at ss_1v62_125C. The sources at gm/ID = 20 /V raised the top by
40 mV more but asked for 12656 fingers, 12.7 mm, for each IBIAS source. The
pair at gm/ID = 20 /V gave 38 mV less top with the same corners met.

From the chosen values `make size` gives each pair device 320 fingers of
5 um (W = 1600 um) at L = 0.3 um, the load devices 2 fingers of 0.5 um at
8 um, the tail 38 fingers of 1 um, and a Miller CCOMP of 3226 fF, a 40 um
square. `make check-layout` passes on the new pair cell.

### 4.2 Predicted figures

The figures below are from `macro-conveyor size moccii --variant paper`, run
by `make size` on attempt 3's choices, in the form of 3.2.

| figure | limit | tt_1v80_27C | worst corner | worst | corners missed |
|---|---|---|---|---|---|
| t0 | >= 199 | 690.2 | ss_1v62_125C | 151.3 | 1 |
| gain_yx | >= 0.995 | 0.9986 | ss_1v62_125C | 0.9934 | 1 |
| gm_zp_us | 9.5 to 10.5 | 11.44 | ss_1v62_m40C | 11.81 | 9 |
| gm_zm1_us, gm_zm2_us | -10.5 to -9.5 | -10.77 | ss_1v62_m40C | -11.01 | 9 |
| match_zp_pct | <= 5 | 15.79 | ss_1v62_m40C | 19.75 | 9 |
| match_zm_pct | <= 5 | 8.68 | ss_1v62_m40C | 11.23 | 9 |
| input_top_v | >= VDD/2 + 0.3 | 1.092 | ss_1v62_m40C | 0.723 | 6 |
| input_bottom_v | <= VDD/2 - 0.3 | 0.477 | ss_1v62_125C | 0.792 | 4 |
| headroom_mv | >= 50 | -115.6 | ss_1v62_m40C | -388.5 | 9 |
| offset_3sigma_mv | <= 6 | 1.43 | ff_1v62_m40C | 1.61 | 0 |
| offset_systematic_mv (stretch) | -2 to 2 | 0.31 | ss_1v62_125C | 1.54 | 0 |
| rx_ohm (stretch) | <= 200 | 130 | ss_1v62_125C | 577 | 2 |
| pm_deg | >= 45 | 49.8 | ff_1v98_125C | 46.8 | 0 |
| bw_zp_mhz | >= 50 | none found | every corner | none found | 9 |
| bw_zm1_mhz, bw_zm2_mhz | >= 50 | 2587 | ss_1v62_125C | 1.59 | 2 |
| peak_db (stretch) | <= 3 | 19.4 | tt_1v80_27C | 19.4 | 9 |
| supply_ua | <= 160 | 143.5 | ss_1v98_m40C | 143.5 | 0 |

The prediction raises the top of the range by 0.146 V at tt and 0.138 V at
ss_1v62_m40C. It meets the top at three corners (ss_1v98_125C,
ff_1v62_125C and ff_1v98_125C) against two in attempt 1, and it still misses
by 0.387 V at ss_1v62_m40C.

### 4.3 Simulated figures

The figures below are from the same two commands as in 3.3, on attempt 3's
sizing.

| corner | gm_zp (uS) | gm_zm1 (uS) | nonlin_zp (%) | nonlin_zm1 (%) | gain_yx | margin (degrees) | bw_zp (MHz) |
|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 11.58 | -10.83 | 3.51 | 1.72 | 0.9989 | 9.8 | none |
| ss_1v62_m40C | 12.25 | -11.32 | 4.19 | 1.78 | 1.0399 | none | none |
| ss_1v62_125C | 8.70 | -8.07 | 33.27 | 34.07 | 0.9667 | 18.2 | none |
| ss_1v98_m40C | 11.66 | -10.92 | 1.00 | 0.38 | 0.9998 | 18.3 | none |
| ss_1v98_125C | 10.85 | -10.24 | 10.21 | 11.41 | 0.9978 | 10.9 | none |
| ff_1v62_m40C | 12.13 | -11.20 | 2.90 | 1.13 | 1.0303 | 12.8 | none |
| ff_1v62_125C | 9.06 | -8.43 | 31.40 | 32.10 | 0.9850 | 8.7 | none |
| ff_1v98_m40C | 11.64 | -10.87 | 1.09 | 0.39 | 0.9992 | 11.1 | none |
| ff_1v98_125C | 11.02 | -10.41 | 7.01 | 8.12 | 0.9977 | 5.0 | none |

The other rows of the same runs are listed below beside attempt 1.

| row | limit | attempt 1 | attempt 3 |
|---|---|---|---|
| supply_current | <= 160 uA | 135.3 to 143.4 uA, met | 137.7 to 148.1 uA, met |
| offset, ends of mean ± 3σ | within ±6 mV | 4.85 to 17.70 mV | -1.26 to 2.33 mV, met |
| startup | <= 10 us | no corner settles | 1.89 to 5.63 us, met |
| offset_systematic (stretch) | -2 to 2 mV | 9.22 to 14.08 mV | 0.36 to 3.62 mV, 1 corner outside |
| gm_zp_mc | 9.5 to 10.5 uS | 11.20 to 11.72 uS, 40 outside | 11.29 to 11.94 uS, 40 outside |
| gm_zm1_mc | -10.5 to -9.5 uS | -10.89 to -10.59 uS, 40 outside | -11.07 to -10.66 uS, 40 outside |
| nonlin_zp_mc | <= 0.5 % | 2.17 to 5.57 % | 2.44 to 6.65 % |
| loop unity-gain frequency | none | 9.2 to 14.0 MHz | 1.81 to 3.32 MHz |
| peaking (stretch) | <= 3 dB | 25.8 to 28.7 dB | no figure |

The operating points below show the pair and its tail at the ends and the
middle of the sweep. They were run with ngspice alone, outside signoff, on
the netlist that the dc bench of attempt 3 used.

| corner | Y (V) | X (V) | G (V) | tail node (V) | V_SD of MOA2 (mV) | V_SD of MOA5 (mV) | V_SD,sat of MOA5 (mV) |
|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 1.20 | 1.204 | 1.049 | 1.777 | 729 | 23 | 88 |
| ss_1v62_m40C | 0.81 | 0.814 | 1.077 | 1.597 | 520 | 23 | 75 |
| ss_1v62_m40C | 1.11 | 1.122 | 1.059 | 1.620 | 561 | 0 | 75 |
| ss_1v62_125C | 0.51 | 0.702 | 1.154 | 1.155 | 1 | 465 | 108 |
| ss_1v62_125C | 0.81 | 0.811 | 1.145 | 1.235 | 90 | 385 | 108 |

### 4.4 Analysis

The load at G removed the systematic offset, and with it two rows are met.
V(X) - V(Y) at Y = VDD/2 is 0.36 mV to 3.62 mV over the corners, against
9.2 mV to 14.1 mV in attempt 1. The offset row's ends lie at -1.26 mV and
2.33 mV, whose random part of 1.80 mV compares with 1.43 mV predicted. Every
corner settles within 5 mV of Y in 1.89 us to 5.63 us. The stretch row of
the systematic offset misses only at ss_1v62_m40C, where the tail is at its
edge already at Y = VDD/2.

The top of the range moved as predicted, but not far enough. At tt the
tail keeps 23 mV at the top of the sweep against 6 mV in attempt 1, still
under its V_SD,sat of 88 mV. At ss_1v62_m40C the pair needs a V_SG of about
0.79 V at Y = VDD/2. The tail then keeps 23 mV in the middle of the sweep and
none at the top, where X stands 12 mV above Y. The loop gain at the top is
-13.7 dB at 1 kHz, so the loop bench finds no margin there.

The bottom of the range moved up with the lower V_SG. At ss_1v62_125C the
pair's V_SG is only 0.43 V at Y = VDD/2. At the bottom of the sweep the tail
node sits at 1.155 V, level with G at 1.154 V, MOA2 keeps 1 mV, and X stays
at 0.70 V while Y is at 0.51 V. The dc bench gives 8.70 uS and 33.3 % there.
In the middle of the sweep MOA2 keeps 90 mV, and the gain at that corner is
0.967.

ZP rose at the typical corner from 11.44 uS to 11.58 uS, against a predicted
rise from 11.36 uS to 11.44 uS. These runs do not show the cause of the
difference.

The loop margin fell to 5.0 to 18.3 degrees at a unity-gain frequency of
1.8 MHz to 3.3 MHz, against 46.8 to 56.1 degrees predicted. The prediction
was optimistic in all three attempts, by 24 degrees, 26 degrees and
40 degrees at tt. These runs do not show why.

No output falls 3 dB below its 1 kHz value inside 10 GHz. The ac bench's data,
read with a short script outside the bench's post, put ZP 11.0 dB to 12.8 dB
above its 1 kHz value at 50 MHz and 47.3 dB to 49.2 dB above it at 10 GHz.
ZM1 is 8.9 dB to 11.5 dB up at 50 MHz and 42.8 dB to 44.1 dB up at 10 GHz.
Section 2.6 of the architecture places the output zero of the Miller
placement at 1/(2π·Rx·(C_out + CCOMP)), which is about 0.5 MHz for the
3.23 pF that this sizing asks.

## 5 Conclusion

### 5.1 Rows over three attempts

Each binding row and each mismatch row of the project is listed below with
its best figure over the three attempts on the schematic. For a row that
misses, the best figure is the worst corner of the attempt whose worst corner
lies nearest the limit. Every figure is from `signoff sim
signoff/moccii.toml dc --schematic -D variant=paper` or `signoff sim
signoff/moccii.toml offset startup loop ac --schematic -D variant=paper` on
the named attempt's sizing.

| row | limit | best figure | attempt | met |
|---|---|---|---|---|
| supply_current | <= 160 uA | 143.4 uA at ff_1v98_m40C | 1 | in all three |
| offset | ends of mean ± 3σ within ±6 mV | -1.26 mV to 2.33 mV | 3 | in attempt 3 |
| startup | <= 10 us | 5.63 us at ff_1v98_125C | 3 | in attempt 3 |
| gain_yx | >= 0.995 | 0.9869 at ss_1v62_125C, 4 corners under | 1 | no |
| gm_zp | 9.5 to 10.5 uS | 11.89 uS at ss_1v62_m40C, 9 corners outside | 1 | no |
| gm_zm1, gm_zm2 | -10.5 to -9.5 uS | -11.01 uS at ss_1v62_m40C, 7 corners outside | 1 | no |
| nonlin_zp | <= 0.5 % | 20.3 % at ss_1v62_125C, 9 corners outside | 1 | no |
| nonlin_zm1, nonlin_zm2 | <= 0.5 % | 22.7 % at ss_1v62_125C, 7 corners outside | 1 | no |
| bw_zp | >= 50 MHz | 4.10 MHz at ss_1v62_m40C, 33.2 MHz at best | 1 | no |
| bw_zm1, bw_zm2 | >= 50 MHz | 4.06 MHz at ss_1v62_m40C, 30.5 MHz at best | 1 | no |
| phase_margin | >= 45 degrees | no figure at ss_1v62_m40C, 36.9 to 46.4 degrees at the other eight | 2 | no |
| gm_zp_mc | 9.5 to 10.5 uS | 11.57 uS, 40 of 40 outside | 2 | no |
| gm_zm1_mc, gm_zm2_mc | -10.5 to -9.5 uS | -10.77 uS on ZM1, 30 of 40 outside | 2 | no |
| nonlin_zp_mc | <= 0.5 % | 5.57 %, 40 of 40 outside | 1 | no |
| nonlin_zm1_mc, nonlin_zm2_mc | <= 0.5 % | 2.84 %, 40 of 40 outside | 1 | no |

The three attempts show eleven binding rows and the six mismatch rows out of
reach for the paper's circuit. The binding rows are gain_yx, the three
transconductance rows, the three linearity rows, the three bandwidth rows
and phase_margin. The circuit meets supply_current, offset and startup.

### 5.2 Why the rows are out of reach

The input window of the single pMOS pair is narrower than the sweep at every
1.62 V corner (risk R2). Its width is VDD - V(G) - V_SD,sat(tail) -
V_SD,sat(pair), with V(G) = V(S) + V_GS(MN1). The pair's V_SG moves the
window but leaves its width. The predicted widths at the four 1.62 V corners
are listed below against the 0.6 V of the sweep.

| corner | attempt 1 (V) | attempt 2 (V) | attempt 3 (V) |
|---|---|---|---|
| ss_1v62_m40C | 0.395 | 0.315 | 0.439 |
| ss_1v62_125C | 0.247 | 0.135 | 0.305 |
| ff_1v62_m40C | 0.488 | 0.422 | 0.530 |
| ff_1v62_125C | 0.361 | 0.264 | 0.415 |

A width of 0.6 V at ss_1v62_125C needs V(G) under about 0.85 V. Node S sits
at 0.40 V to 0.41 V there in all three attempts, which leaves about 0.44 V
for V_GS of MN1. At V_GS = 0.47 V the tables at ss, 125 °C give W = 4.1 mm at
L = 4 um for 25 uA and a g_ds of 2.8 uS, so the window could only widen by
giving up R1 further. The tables give the pair a V_SG of 0.75 V at ss,
-40 °C even at gm/ID = 26 /V, so at ss_1v62_m40C the pair alone leaves the
tail no room at Y = 1.11 V, where 0.51 V remain. This window bends the transfer
at the 1.62 V corners and takes the loop's gain at the top of the sweep at
ss_1v62_m40C. It therefore decides the transconductance, linearity and
phase margin rows at those corners in every attempt.

The output conductance of MN1 keeps ZP above its window at the other
corners (risk R1). ZP is 1/Rx plus g_ds of MN1 and the X source's output
conductance, so the row needs g_ds under 0.5 uS. The tables' lowest g_ds at
25 uA and L = 8 um is 0.82 uS at V_DS = 0.6 V, and attempt 2, the lowest g_ds
that the bias holds, measured 11.10 uS at tt. The ZM rows need g_ds under
about 1.0 uS, which attempt 2 nearly reached at tt with -10.52 uS. They still miss
at the 1.62 V corners through the input window.

The output bandwidth misses at every corner of all three attempts. With
CCOMP from G to X, as the paper draws it, the outputs rise 24.5 dB to
30.4 dB above their 1 kHz value in attempts 1 and 2 before they fall, and in
attempt 3 they never fall inside 10 GHz. Section 2.6 of the architecture
expects this rise for the Miller placement. The long MN1 that R1 asks for
lowered the loop's unity-gain frequency at tt from 11.4 MHz to 1.17 MHz in
attempt 2.

gain_yx misses at ss_1v62_125C and ff_1v62_125C in all three attempts. In
attempt 3 the operating point shows MOA2 at the edge of saturation there,
from the same narrow window. Attempt 1 keeps 196 mV on MOA2 and 284 mV on
the tail at that point in the same kind of run, so these runs do not show
the cause of its 0.9869.

### 5.3 Sizing left in place

The paper variant's sizing file stays at attempt 1. Attempt 3 meets two more
binding rows, offset and startup, but its phase margin of 5.0 to 18.3
degrees is the lowest of the three attempts, against 24.3 to 32.8 degrees
for attempt 1, and its CCOMP of 3.23 pF and pair of 2 × 1600 um are the
largest. A loop that close to oscillation is not taken as the better
block. Attempt 3's load choices stand in section 4 for a later sizing that
also moves the compensation.

### 5.4 What was not run

The zout and noise benches were not run on attempts 2 and 3, so the rx, rz
and noise rows have only attempt 1's figures from its last sign-off. No
`signoff run` was made on attempts 2 and 3. They have no DRC, LVS,
extraction or planted-fault result, and no row was judged on an extracted
netlist. The full MOCCII layout does not exist, so the area row is not
measured. The shortest bench was not run at the crossings of the ranges.
The predictions named above as predicted only were not simulated.
The report "MOCCII, paper variant: predicted beside simulated" shows
attempt 1, the sizing left in place.

## 6 Passband reading

The specification reads each bandwidth row as the end of the 3 dB passband,
the lowest frequency at which the output leaves the band from 3 dB under to
3 dB over its 1 kHz value. The table below gives the sizing left in place
under that reading, from `signoff run signoff/moccii.toml -D variant=paper`
on the extracted netlist, with the first fall beside each passband.

| output | passband at worst | passband at best | first fall at worst |
|---|---|---|---|
| ZP | 0.792 MHz at ss_1v62_m40C | 5.08 MHz at ff_1v98_m40C | 3.28 MHz at ss_1v62_m40C |
| ZM1 | 0.775 MHz at ss_1v62_m40C | 2.93 MHz at ff_1v98_125C | 3.30 MHz at ss_1v62_m40C |
| ZM2 | 0.775 MHz at ss_1v62_m40C | 2.93 MHz at ff_1v98_125C | 3.30 MHz at ss_1v62_m40C |

Every output rises 3 dB above its 1 kHz value before it falls, at every
corner, and peaks by 26.6 dB to 28.9 dB. The three rows stay out of reach
of the paper circuit by the analysis of section 5.2.
