# Recorded attempts on the wide variant's output bandwidth

## 1 Purpose

The wide variant meets every binding DC, offset, startup, mismatch and
phase-margin row on the schematic at the nine corners, but not the three
output bandwidth rows (bw_zp, bw_zm1 and bw_zm2, 50 MHz or more). This record
keeps each attempt on those rows, with its choices, its predicted and
simulated figures and the analysis, in the form of the record of the paper
variant's attempts.

Every attempt starts from the sizing of commit 7595a90. An attempt changes
only the [choices] named in its section. `make size` then sizes every device
and CCOMP from the gm/ID tables, and `make cells` rebuilds the netlists.

Sections 3 to 10 read each bandwidth row as the first fall of 3 dB under
the output's 1 kHz value, which was the ac bench's reading at the time, so
every bandwidth figure there is a first fall. The specification reads the
rows as the end of the 3 dB passband. Section 11 gives the drawn design under
that reading, and sections 12 to 15 record three attempts on the passband,
whose edits are made by hand on copies of the project.

## 2 Runs

The figures below come from four sign-off runs of
`signoff run signoff/moccii.toml -D variant=wide`, one an attempt.

| attempt | where it ran | spec check |
|---|---|---|
| 1 | the committed project, the run of the wide report (MOCCII, wide variant: predicted beside simulated, section 1) | 93 s |
| 2 | a copy of the project with the choices of 4.1 | 113 s |
| 3 | a copy of the project with the choices of 5.1 | 100 s |
| 4 | the project with the sizing file that the search of 8.1 kept, after `make cells` | 106 s |

The predicted figures are those that `make size` printed for the same choices.
A range gives the worst and the best of the nine corners.

## 3 Attempt 1: Miller placement, sized by the loop model

### 3.1 Choices

The choice ccomp_placement is "either". The sizing sizes CCOMP for 50° at
every corner and at three values of Y, for both placements, and keeps the
Miller placement (G to X) with a side of 28.5 um, 1643 fF at the typical
capacitance corner.

### 3.2 Figures

The table below sets the predicted beside the simulated figures.

| figure | predicted | simulated |
|---|---|---|
| phase margin | 50.8° to 69.0° | 49.2° to 62.1° |
| bw_zp | no figure at any corner | no figure at any corner |
| bw_zm1, bw_zm2 | no figure at 6 corners, 22.6 MHz at ss_1v62_125C | no figure at any corner |
| peaking | 17.4 dB at tt, 19.0 dB at worst | 15.3 dB to 20.6 dB on ZP |
| offset, 3 sigma | 3.8 mV at tt | 4.4 mV |
| startup | not predicted | 1.9 us to 2.3 us |

### 3.3 Analysis

The outputs copy the current of MN1, which supplies every current that
leaves X (architecture, section 2.6). CCOMP from G to X carries s·CCOMP·V(X)
while the loop holds G nearly still, so it acts as 1.64 pF from X to ground.
The output transconductance then rises from the zero at
1/(2π·Rx·CCOMP), about 1 MHz, until the closed loop rolls off near its
unity-gain frequency of 2.7 MHz to 3.4 MHz (tt_1v80_27C). ZP rises by
15.3 dB to 20.6 dB near 5.6 MHz to 7.9 MHz and never comes back within 3 dB
of its 1 kHz value inside 10 GHz.

### 3.4 Next attempt

CCOMP is moved off X, from G to VSS, which the sizing allows.

## 4 Attempt 2: CCOMP from G to VSS at the largest side

### 4.1 Choices

The choice ccomp_placement is "ground". No side on the grid up to 40 um
gives the loop a positive margin, so the sizing keeps the largest, 40 um or
3226 fF.

### 4.2 Figures

The table below sets the predicted beside the simulated figures.

| figure | predicted | simulated |
|---|---|---|
| phase margin | -41.4° to -20.4° | -43.1° to -31.1° |
| bw_zp | 8.7 MHz at worst, 12.5 MHz at tt | 12.2 MHz to 23.7 MHz |
| bw_zm1, bw_zm2 | 8.8 MHz at worst, 12.6 MHz at tt | 11.5 MHz to 20.6 MHz |
| peaking | 17.9 dB at tt, 24.8 dB at worst | 26.5 dB to 27.4 dB |
| offset, 3 sigma | 3.8 mV at tt | 4.4 mV |
| startup | not predicted | no figure at any corner |

The loop has a negative margin at every corner, so the bandwidth figures
are those of a small-signal run about an operating point that the circuit
does not hold. The startup bench finds no settled V(X) at any corner.

### 4.3 Analysis

With CCOMP at G, X is the loop's second pole, 1/(2π·Rx·C_loop). The sizing
predicts 261 fF to 991 fF from X to ground (c_loop_ff of the prediction), so
that pole lies between 1.7 MHz and 6.2 MHz (ground/hand_p2_mhz). The figure
leaves out the pairs' gates, which the loop model of the wide variant solves
with the OA's own nodes, so the pole lies lower still. MC1's drain alone gives
283 fF at tt_1v80_27C at VDD/2. The OA's mirror node, the gates of MOA3 and
MOA4 at about 2.5 pF, puts a further pole near 3 MHz. The loop's unity-gain
frequency with 3.2 pF at G is 4.1 MHz to 8.9 MHz by the model, above both,
and the margin is negative.

### 4.4 Next attempt

The OA's transconductance is lowered, so that the loop crosses unity below
the pole at X.

## 5 Attempt 3: CCOMP from G to VSS, OA tails at a sixth

### 5.1 Choices

The choices are those of attempt 2 with tail_current_ua at 0.25 instead of
1.5. The pairs keep their gm/ID, so the sizing narrows them with the current,
the pMOS pair from 56 to 8 fingers and the nMOS pair from 12 to 2.

### 5.2 Figures

The table below sets the predicted beside the simulated figures.

| figure | predicted | simulated |
|---|---|---|
| phase margin | 4.9° at worst, 10.3° at tt | 3.3° to 20.4° |
| bw_zp | 3.1 MHz at worst, 4.9 MHz at tt | 6.9 MHz to 12.1 MHz |
| bw_zm1, bw_zm2 | 3.1 MHz at worst, 4.9 MHz at tt | 6.7 MHz to 11.7 MHz |
| peaking | 18.4 dB at tt, 27.3 dB at worst | 14.0 dB to 24.7 dB |
| offset, 3 sigma | 14.5 mV at tt | 18.3 mV |
| startup | not predicted | 3.2 us to 9.4 us |

### 5.3 Analysis

The margin stays under 21° at every corner. Lowering the OA's current lowers
its transconductance but not the pole of its mirror node, which is set by
the fold current and the mirror's gate area, so the loop still crosses
unity among the poles of X and of the mirror. The narrower pairs raise the
offset to three times its row.

## 6 Conclusion

### 6.1 Rows over three attempts

The table below gives each attempt's worst corner for the bandwidth rows and
the rows it traded.

| row | limit | attempt 1 | attempt 2 | attempt 3 |
|---|---|---|---|---|
| bw_zp | 50 MHz or more | no figure | 12.2 MHz, loop unstable | 6.9 MHz |
| bw_zm1, bw_zm2 | 50 MHz or more | no figure | 11.5 MHz, loop unstable | 6.7 MHz |
| phase_margin | 45° or more | 49.2°, met | -43.1° | 3.3° |
| offset | 6 mV or less | 4.4 mV, met | 4.4 mV, met | 18.3 mV |
| peaking (stretch) | 3 dB or less | 20.6 dB | 27.4 dB | 24.7 dB |

### 6.2 Why the three attempts miss the rows

An output row of 50 MHz needs the output zero 1/(2π·Rx·C_out) at 50 MHz or
above, that is C_out of 32 fF or less, or a closed loop that cancels the zero
and stays flat beyond 50 MHz, that is a loop unity-gain frequency well above
50 MHz.

The first fails on the devices at X. MN1 and MC1 carry 22 uA to 28 uA and
must stay in weak inversion to fit, with the 4·IBIAS sink, under X at 0.51 V
at the 1.62 V corners (design review, finding 2.8). The committed cascode,
W = 400 um at L = 2 um, gives 283 fF of drain capacitance by the tables. A
run of the dc bench at the nine corners on the committed netlist with MC1 to
MC4 narrowed to W = 160 um missed the ZP linearity row at both 125 °C,
1.62 V corners, with 0.92 % (ss) and 0.95 % (ff). The sizing of commit
9071ab9, with cascodes of W = 80 um at L = 1 um, gives C_out of 72 fF at its
least by `make predict`, still more than twice the 32 fF.

The second fails on the supply row. The loop crosses unity near 3 MHz,
set by G (1.5 pF to 1.7 pF of MN1 and MN2 gates), by the OA's mirror node
(about 2.5 pF) and by X. Moving all three above 100 MHz at the same gate
areas needs about thirty times the transconductance, and the supply row
leaves 7 uA at the worst corner (153.1 uA against 160 uA).

The buffer that architecture section 2.6 names, a source follower between X
and the input pairs, does not fit the input range at 1.62 V. An nMOS
follower puts the pMOS pair's gates about 0.6 V below X, under VSS at the
bottom of the sweep, and a pMOS follower puts the nMOS pair's gates about
0.6 V above X, over VDD at the top.

### 6.3 Sizing left in place

The committed sizing stays at attempt 1. It holds every other binding row
at the nine corners, and the bandwidth rows stay open in signoff/pending
with this record named in their reason.

### 6.4 What was not run

Attempts 2 and 3 were run on the schematic only, without DRC, LVS or
extraction. No topology other than the architecture's was drawn: the
current conveyor with a different input stage, a second supply or a
smaller Rx lies outside the specification and the architecture.

## 7 Rows reopened

Revision 5 of the architecture reopens the three bandwidth rows as the
bandwidth study of its section 2.7. None of the three attempts above moved
the spread of the OA transconductance or the gate capacitance at G, and the
two-node model of its section 2.6 finds these to be the binding figures. The
rows bw_zp, bw_zm1 and bw_zm2 are therefore open under that study, not out
of reach, and their best figures stay those of section 6.1. Attempt 4, the
search over the choices of today's circuit with every held row kept, is
recorded in section 8.

## 8 Attempt 4: search over today's circuit

### 8.1 Search

The search of architecture section 6.4 ran as `make search SETS=500`, that
is `macro-conveyor size moccii --variant wide --search 500`, from the
committed choices of attempt 1 and seed 1. It made 501 predictions, the
committed choices and 500 drawn sets, on 8 processes, in 694 s by its last
progress line. A second run of the same command gave the same sets and the
same kept set.

Every row that the committed choices are predicted to hold at every corner
and value of Y was a hard constraint: t0, gain_yx, rx_ohm, the three
transconductances, pair_overlap_mv, fold_margin_ua, input_top_v,
input_bottom_v, offset_3sigma_mv, offset_systematic_mv, match_zp_pct,
match_zm_pct, supply_ua and pm_deg. The open rows, whose smallest normalised
margin is a set's score, were the three bandwidths, peak_db, headroom_mv,
crossover_3sigma_mv and the budgets c_out_ff, c_g_ff, oa_pole_ratio and
fu_spread.

The table below gives the bounds of the [search] table. A choice that is not
named kept its committed value, so the input pairs, the bias sink and
sources and the diodes stayed as in attempt 1.

| choice | committed | bound |
|---|---|---|
| tail_current_ua | 1.5 | 1.4 to 1.7 |
| fold_current_ua | 2 | 1.9 to 2.3 |
| phase_margin_deg | 50 | 45 to 60 |
| ccomp_placement | either | miller or either |
| mn, gm/ID and L | 22, 1 um | 20 to 23, 1 um or 2 um |
| mc, gm/ID and L | 24, 2 um | 16 to 24, 0.5 um, 1 um or 2 um |
| oa_source, gm/ID | 12 | 11.5 to 13 |
| oa_sink, gm/ID and L | 24, 1 um | 23 to 26, 1 um or 2 um |

Wider bounds, which also drew the input pairs, the OA currents down to
0.75 uA and every device group, were tried first in searches of 8 and 24
sets that were not kept. Nearly every set there lost offset_3sigma_mv or
pair_overlap_mv, which the committed choices hold by 0.7 mV and 14 mV.

### 8.2 Outcome

334 of the 500 sets lost a held row: match_zp_pct in 190, pair_overlap_mv
in 176, supply_ua in 100, pm_deg in 65 and offset_3sigma_mv in 21, a set
often losing several. 166 sets kept every held row. In 162 of them an
output had no 3 dB point at some corner and Y, so they ranked below every
number, as the committed choices do. The other 4 all had MN at L = 2 um.
Set 363 scored best among them, its smallest normalised margin being that
of c_out_ff, -58.6, and the search kept it and rewrote the sizing file with
it.

The kept set has tail_current_ua 1.42, fold_current_ua 2.19 and
phase_margin_deg 48 with the Miller placement, MN at gm/ID 23 and L = 2 um,
MC at 23.6 and 0.5 um, oa_source at 12.4, and oa_sink at 25.6 and 1 um.
CCOMP is 2990 fF (a side of 38.5 um) against 1643 fF.

The table below gives the budget figures of architecture section 2.6, each
the worst over the nine corners and three values of Y, for the committed
choices, for the best of the 166 sets that kept every held row, and for the
kept set.

| figure | budget | attempt 1 | best of the 166 sets | kept set 363 |
|---|---|---|---|---|
| fu_spread | 1.3 or less | 4.37 | 2.45 (set 32) | 3.42 |
| gm_a_spread | none | 2.89 | 2.66 (set 382) | 2.66 |
| gm_half_spread | none | 1.40 | 1.39 (set 155) | 1.54 |
| c_out_ff | 60 fF or less | 2834 fF | 1753 fF (set 120) | 3573 fF |
| c_g_ff | 700 fF or less | 1744 fF | 1243 fF (set 155) | 7518 fF |
| oa_pole_ratio | 8 or more | 1.87 | 4.32 (set 279) | 2.52 |

### 8.3 Kept set on the schematic

The table below sets the predicted beside the simulated figures of the kept
set, from the sign-off run of attempt 4 in section 2. The margin is the
smallest of three values of Y. The simulated peaking is the largest rise at
any frequency up to 10 GHz, which lies at 10 GHz at every corner.

| corner | margin, predicted | margin, simulated | bw_zp, predicted | bw_zp, simulated | bw_zm1 and bw_zm2, predicted | bw_zm1 and bw_zm2, simulated | peaking, predicted | peaking, simulated |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 51.6° | 51.8° | 7.29 MHz | no figure | 7.42 MHz | 16.8 MHz | 13.8 dB | 23.0 dB |
| ss_1v62_m40C | 68.5° | 60.7° | 9.50 MHz | no figure | 9.64 MHz | 15.0 MHz | 8.1 dB | 22.8 dB |
| ss_1v62_125C | 55.1° | 56.0° | 4.41 MHz | no figure | 4.43 MHz | 9.87 MHz | 11.8 dB | 22.5 dB |
| ss_1v98_m40C | 54.5° | 54.5° | 9.87 MHz | no figure | 10.2 MHz | 24.2 MHz | 14.5 dB | 23.3 dB |
| ss_1v98_125C | 55.0° | 54.8° | 11.7 MHz | no figure | 12.0 MHz | 10.4 MHz | 11.9 dB | 22.7 dB |
| ff_1v62_m40C | 64.1° | 50.6° | 9.61 MHz | no figure | 9.75 MHz | 19.0 MHz | 8.4 dB | 23.5 dB |
| ff_1v62_125C | 49.6° | 49.3° | 4.72 MHz | no figure | 4.73 MHz | 10.7 MHz | 12.2 dB | 23.1 dB |
| ff_1v98_m40C | 48.4° | 46.9° | 10.6 MHz | no figure | 11.2 MHz | 29.3 MHz | 14.9 dB | 23.8 dB |
| ff_1v98_125C | 49.5° | 48.3° | 13.2 MHz | no figure | 14.8 MHz | 11.2 MHz | 12.4 dB | 23.3 dB |

ZP peaks by 11.7 dB to 16.1 dB near 2 MHz to 3.2 MHz. Once back under
3 dB, near 6 MHz to 14 MHz, it stays between -2.4 dB and +3.0 dB of its
1 kHz value up to 100 MHz, and it rises again beyond, by 2.3 dB to 4.8 dB
at 1 GHz and by 22.5 dB to 23.8 dB at 10 GHz, so it never falls 3 dB. The
loop model predicts that ZP falls 3 dB after its peak. Its output currents
are the channel currents of MN2, MN3 and MN4 alone, while the schematic's
outputs also carry the currents of the devices' capacitances, and the two
differ above the loop's unity-gain frequency. That difference was not traced
further.

Every row that holds at attempt 1 held in that run. The table below sets
them beside the figures of attempt 1, which come from the run of the wide
report (MOCCII, wide variant: predicted beside simulated).

| row | limit | attempt 1 | kept set 363 |
|---|---|---|---|
| supply_current | 160 uA or less | 153.12 uA | 153.53 uA |
| gain_yx | 0.995 or more | 0.9999 | 0.99986 |
| gm_zp | 9.5 uS to 10.5 uS | 10.118 uS to 10.177 uS | 10.103 uS to 10.163 uS |
| gm_zm1, gm_zm2 | -10.5 uS to -9.5 uS | -10.05 uS at worst | -10.049 uS at worst |
| nonlin_zp | 0.5 % or less | 0.408 % | 0.453 % |
| nonlin_zm1, nonlin_zm2 | 0.5 % or less | 0.172 % | 0.190 % |
| phase_margin | 45° or more | 49.2° | 46.9° |
| offset, 3 sigma | 6 mV or less | 4.11 mV | 4.26 mV |
| startup | 10 us or less | 2.28 us | 4.43 us |
| _mc rows | as their rows | every sample | every sample |
| noise_zp (stretch) | 5 pA/rtHz or less | 7.24 pA/rtHz | 8.00 pA/rtHz |

The central array moccii_mn_array covers 36472 um2 in that run, against
20748 um2 at attempt 1, since MN is twice as long and 2.15 times as wide.
The OA pair covers 1408 um2 against 1591 um2.

### 8.4 Analysis

C_out is the budget farthest from its limit, and CCOMP makes it. At
tt_1v80_27C and Y = VDD/2, C_out of attempt 1 is 1949 fF, of which 1643 fF
is CCOMP and 306 fF the devices at X and the wiring allowance. Set 120, the
C_out floor of the search, brings the devices and wiring down to 59 fF with
MC1 of 0.5 um fingers at L = 0.5 um and every held row kept, so MC1's drain
does not bind. Its CCOMP of 1476 fF still leaves C_out at 1753 fF at worst,
29 times the budget. These shares come from the loop model of the two sets
at that point, evaluated for this record.

CCOMP is sized for the margin aim with every node in the loop model, and
the nodes beyond the two of architecture section 2.6 set it. At
ff_1v98_m40C at the bottom of the sweep, one of the two points that size it
(50.9° against 50.8° at ff_1v62_125C), the hand equations
of the two-pole Miller loop give f_u = 4.2 MHz, p2 = 22.9 MHz and the
right-half-plane zero at 37.6 MHz, that is 73° of margin, while the full
model gives 50.9° at 3.9 MHz. The table below gives the margin won back at
that point when one node's capacitances, or the transistors' current lag,
are taken to a hundredth in the model, CCOMP held.

| node or effect | what it is | margin won back |
|---|---|---|
| MIRROR | gates of the OA's fold mirror, MOA3 and MOA4 | 9.8° |
| S and VB | the sources of MN1 to MN4, and the gates of MN3 and MN4 | 5.5° each |
| FN2 | the fold node on the output side | 4.4° |
| current lag | the drain charge's share of each gate's capacitance | 4.1° |
| input | the gates of both input pairs at X | 2.8° |
| TAILP, FN1, FP1, FP2 | the pMOS tail and the other fold nodes | 1.6° to 2.2° each |

No single node sets CCOMP. With the capacitances of one of the nodes TAILP,
MIRROR, FN1, FN2, TAILN or the pairs' gates at a tenth, the sizing for 50°
still needs 1317 fF or more, and with those of every OA node at a tenth it
needs 939 fF. The budget that binds is therefore the one on the poles and
doublets at 8·f_u or more, read to take in S and VB as well: the mirror
doublet first, then S and VB, each cost several degrees at f_u, and while
they do CCOMP stays near 1 pF or more and C_out far above its budget,
whatever the spread. The f_u spread binds next. Its least over the 166 sets
is 2.45 against 1.3, and at a spread of 0.6 to 1.6 the two-node model
already gives only 17 MHz. The oa_pole_ratio of the prediction, which takes the lowest
pole of the OA's inner nodes with X, Y, G and S held, finds the pMOS tail
node at 1.9 to 2.3 times f_u, but that pole lies mostly in the common-mode
path and costs only 2.2° of margin.

The kept set ranks first only because its prediction gives every output a
bandwidth. It gets that from MN at L = 2 um, whose C_G of 7.0 pF to 7.5 pF
slows the loop to 1.5 MHz at tt, and its simulated ZP still has no figure
at any corner.

### 8.5 Sizing left in place

The kept set meets every row that holds at attempt 1, the condition for
keeping an attempt, but it is not committed. On the schematic it gains no
open row: ZP has no figure at any corner, as before, and ZM1 and ZM2 fall
3 dB at 9.9 MHz to 29.3 MHz, against 50 MHz, where attempt 1 gives them no
figure at five corners and about 200 MHz at the four 125 °C corners. It spends margin on held
rows, 46.9° of phase margin against 49.2° and 0.453 % of ZP linearity
against 0.408 %. It also starts up in twice the time, and its central array
is 76 % larger. The committed sizing therefore stays at attempt 1, and a
rerun of `make search SETS=500` gives the kept set again.

### 8.6 Next attempt

Attempt 5 of architecture section 2.7 changes the input stage and its bias.
By this analysis it must also move the OA's fold mirror and the nodes S and
VB well above f_u, or CCOMP and with it C_out stay near 1 pF or more,
whatever the spread.

## 9 Attempt 5, predicted

### 9.1 Corrected loop model

Revision 6 of the architecture asks the loop model to carry the devices'
capacitive currents to the outputs (section 2.6). The model of this
attempt solves every device of the wide schematic as one network. Only VDD
and VSS are held. The outputs are held as the ac bench holds them, and VB,
VC, VCN, VCP, PB, PBO and IBIAS are nodes of their own. Each output's
current is the sum of the channel and charge currents of the devices on
it, and each bandwidth is the first fall of 3 dB under the 1 kHz value.

Three further changes brought the model to the bench. The table below
names each with the error that it removed.

| change | error before it |
|---|---|
| Each device carries its charge matrix from the gm/ID tables, nine derivatives of the gate, drain and source charges, the body's row and column following from charge conservation | The tables held C_gg, C_gd and C_dd alone. The gate's capacitance to the body went to the source, and the drain's charge lag was a fitted share. ZP sat 12 dB low at 1 GHz. |
| The junctions of a device of several fingers shrink to the share that the netlist's shared diffusions give | The tables' single finger has a whole junction at each end, about twice the share of a device of 80 fingers. Node S sat 24 % low above 100 MHz. |
| Each mirror output takes its reference's gate voltage at its own drain voltage | The references of the 4·IBIAS sink and of the pMOS sources sit at 0.09 V and 0.21 V of drain voltage. The OA's tails and folds drew 11 % to 16 % over their width ratios, and f_u read 8 % low. |

The table below compares the model with the project's ac bench on the
committed wide netlist at tt_1v80_27C with Y at VDD/2, from 1 kHz to
10 GHz. The figures were computed with the bench deck and the model
functions of the comparison test in tests/test_budgets.py, which holds the
gap to 2 dB below 1 GHz and the first 3 dB points to 10 %, or both absent.

| output | largest gap below 1 GHz | first 3 dB point, bench | first 3 dB point, model | peaking, bench | peaking, model |
|---|---|---|---|---|---|
| ZP | 0.65 dB | none | none | 30.2 dB | 31.9 dB |
| ZM1 | 0.36 dB | none | none | 28.7 dB | 23.2 dB |
| ZM2 | 0.36 dB | none | none | 28.7 dB | 23.2 dB |

Both peak at 10 GHz. Above 1 GHz the model falls short of the bench on ZM1
and ZM2, by 5.5 dB at 10 GHz. With CCOMP taken twice as large the gap below
1 GHz grows to 3.35 dB on ZP and 3.43 dB on ZM1 and ZM2, outside the
limit, as a second test shows. The loop itself crosses at 3.39 MHz with
55.5° of margin in the model, against 3.28 MHz and 56.5° in the loop bench
at the same Y, where the bench's margin is smallest.

The comparison runs on the committed wide netlist, whose CCOMP of 29 um a
side (1701 fF at tt) is sized by the corrected model for 50° at every
corner and Y.

### 9.2 Committed sizing under the corrected model

The corrected model changes the picture of the committed sizing that
section 8 drew. The table below gives its figures from `make predict` on
the change that added this section, each the worst of the nine corners and
three values of Y.

| figure | limit or budget | predicted | corner |
|---|---|---|---|
| phase margin | 45° or more | 50.1° | ff_1v98_m40C |
| bw_zp | 50 MHz or more | no fall inside 10 GHz at any corner | all |
| bw_zm1, bw_zm2 | 50 MHz or more | 38.5 MHz, no fall at 5 corners | ss_1v62_125C |
| peaking | 3 dB or less | 32.7 dB | ff_1v98_m40C |
| loop crossing f_u | none | 0.88 MHz to 4.49 MHz | ss_1v62_m40C, ff_1v98_m40C |
| f_u spread | 1.3 or less | 5.08 | all |
| p2,max over the crossing | 1.2 or more | 4.53 | ff_1v98_m40C |
| excess phase of the nodes beyond G and X | 3.5° or less | 29.5° | ff_1v98_m40C |
| lowest OA pole over f_u | 8 or more | 1.80 | ff_1v98_m40C |
| C_out | 60 fF or less | 3045 fF | ss_1v62_125C |
| C_G | 700 fF or less | 1738 fF | ff_1v62_m40C |
| largest bias branch | IBIAS/16 (1.5625 uA) or less | 4.19 uA | ss_1v98_m40C |
| bias branches together | 11 uA or less | 22.3 uA | ss_1v98_m40C |
| OA | 20 uA or less | 6.40 uA | ss_1v98_m40C |
| supply on the schematic | 156 uA or less | 154.0 uA | ss_1v98_m40C |
| headroom | 50 mV or more | 0.58 mV (MNB2) | ff_1v62_125C |

The loop crosses five to twenty times lower than the 19 MHz to 24 MHz of a
design that meets 50 MHz (Design review record, finding 6.1). The outputs
copy the current into X, (1/Rx + s·C_X)·V(Y), and C_X holds the Miller
CCOMP, so each output rises above its 1 kHz value from about 1 MHz and
falls back inside 10 GHz only at the 125 °C corners. The sigma of MN1 and
MN2 is 0.81 % at tt, which leaves the _mc rows 1.03 % of margin on ZP and
2.23 % on ZM1 and ZM2 at tt.

### 9.3 Candidates

Each candidate of architecture section 2.7 has its own choices and search
bounds in sizing/candidates. `make candidates SETS=96` draws 96 sets on each
from seed 1 and predicts every set, and the candidate's own choices as set
97, at the nine corners and three values of Y. The rows that the committed
sizing holds are hard constraints. Among the sets that keep them, the
fewest open rows without a figure rank first, then the smallest normalised
margin of the other open rows. Every candidate places a cap_mim_m3_1 on VB,
whose side the search draws from 20 um to 60 um. The figures of this
section are read from the files build/wide/search-moccii-wide-CANDIDATE.csv
that the run writes, each row of a set with its worst corner.

The table below gives the sets that the search counts.

| candidate | sets that keep every held row | rows lost most often |
|---|---|---|
| Miller from G to X | 7 of 97 | offset_3sigma_mv in 77, pair_overlap_mv in 47, match_zp_pct in 45 |
| Miller with the nulling resistor | 9 of 97 | offset_3sigma_mv in 65, match_zp_pct in 42, pair_overlap_mv in 40 |
| two complementary 5T stages | none of 97 | input_top_v and offset_systematic_mv in all 97, pair_overlap_mv in 46 |

No candidate's own choices keep every held row. Set 97 loses
match_zp_pct and pair_overlap_mv on both Miller candidates, and four rows
on the complementary candidate.

The table below gives each candidate's best set, the kept set of the
search where one exists and its own choices otherwise, each figure the
worst of the nine corners and three values of Y. The crossing is the loop's
own crossing in the model. The supply is the schematic's current at its
worst corner, which is ff_1v98_m40C for every candidate. CCOMP is given at
the kit's typical capacitance. The binding
budget is the budget row of architecture sections 2.6 and 2.8 with the
smallest normalised margin.

| figure | Miller, set 35 | nulling resistor, set 73 | complementary, set 97 |
|---|---|---|---|
| crossing f_u | 1.50 MHz to 5.12 MHz | 1.09 MHz to 2.77 MHz | 1.71 MHz to 6.14 MHz |
| f_u spread (1.3 or less) | 3.41 | 2.53 | 3.59 |
| p2,max over the crossing (1.2 or more) | 2.99 | 5.12 | 3.14 |
| excess phase beyond G and X (3.5° or less) | 33.1° | 45.7° | 27.7° |
| phase margin (45° or more) | 46.1° | 48.5° | 50.4° |
| bw_zp (50 MHz or more) | no fall inside 10 GHz | 20.1 MHz, ff_1v62_125C | no fall inside 10 GHz |
| bw_zm1 and bw_zm2 (50 MHz or more) | no fall inside 10 GHz | 9.06 MHz, ff_1v62_125C | no fall inside 10 GHz |
| peaking | 26.2 dB | 14.8 dB | 38.8 dB |
| CCOMP from G to X, at tt | 1586 fF | 896 fF | 1266 fF |
| C_out (60 fF or less) | 1931 fF | 1104 fF | 2316 fF |
| C_G (700 fF or less) | 2499 fF | 2908 fF | 1865 fF |
| lowest OA pole over f_u (8 or more) | 2.29 | 0.25 | 1.95 |
| supply on the schematic, ff_1v98_m40C (156 uA or less) | 142.7 uA | 143.3 uA | 137.8 uA |
| largest bias branch (1.5625 uA or less) | 1.74 uA | 1.73 uA | 2.01 uA |
| bias branches together (11 uA or less) | 9.14 uA | 10.45 uA | 8.98 uA |
| OA (20 uA or less) | 8.07 uA | 7.31 uA | 3.48 uA |
| charging time of VB at ss_1v62_m40C (10 us or less) | 2.00 us | 0.86 us | 1.79 us |
| headroom (50 mV or more) | 4.7 mV | -231 mV | -161 mV |
| held rows lost | none | none | input_top_v 1.035 V against 1.11 V, offset_systematic_mv 4.59 mV, offset_3sigma_mv 9.80 mV, pair_overlap_mv 42.1 mV |
| binding budget | C_out, 32 times its budget | C_out, 18 times its budget | C_out, 39 times its budget |

No candidate predicts 50 MHz on any output, so none is named to be drawn.
Architecture section 2.7 records a candidate that the model predicts to
miss and does not draw it. The best bandwidth of the study is that of the
nulling candidate's own choices, set 97: ZM1 and ZM2 fall at 38.3 MHz at
ss_1v62_125C, and ZP at 40.9 MHz at worst where it falls and not at all at
ff_1v98_m40C. That set loses match_zp_pct and pair_overlap_mv, and its
headroom is -210 mV at ss_1v62_m40C.

### 9.4 Analysis

C_out binds every candidate. Each keeps CCOMP from G to X, and CCOMP
counts whole in C_out. The outputs copy the current into X,
(1/Rx + s·C_out)·V(Y), so they rise from 1/(2π·Rx·C_out), 0.7 MHz to
1.4 MHz for these sets, and only a fall of the loop's own gain brings them
back. The nulling resistor in series with CCOMP limits CCOMP's current
into X above 1/(2π·R·CCOMP), and its candidate is the only one whose
outputs fall inside 10 GHz.

CCOMP is large because the OA's inner poles are low. At 50° of margin the
loop must cross well under its lowest inner pole, which lies at 0.25 to
2.3 times the crossing against the budget of 8. Those poles rise with the
OA's fold current, and so does the offset. A run
of `make candidates SETS=96` with the fold bound raised to 6 uA on both
Miller candidates gives the table below, for the drawn sets of the Miller
candidate.

| fold current | sets | least offset_3sigma_mv | median offset_3sigma_mv |
|---|---|---|---|
| 1.9 uA to 2.6 uA | 14 | 5.14 mV | 8.20 mV |
| 2.6 uA to 4 uA | 39 | 5.15 mV | 11.05 mV |
| 4 uA to 6 uA | 43 | 6.33 mV | 15.13 mV |

In that run no Miller set keeps every held row, and 4 nulling sets do,
the kept one at a fold of 2.31 uA. The OA therefore spends 6 uA to 8 uA of
its 20 uA budget, and the offset row, not the current budget, holds its
inner poles down.

The nulling replica has no room at ss_1v62_m40C. MPR, the source of the
replica branch, sits 210 mV to 231 mV under its V_DS,sat there, so the
resistor's law does not hold at that corner and the figures of the nulling
candidate there are not to be trusted.

The complementary stage cannot keep the input range. The nMOS pair's
drain on the diode side of its pMOS load sits V_SG of that diode under VDD,
0.47 V at ss_1v62_m40C for set 97, so the pair leaves saturation above
Y = 1.035 V against the top of the sweep at 1.11 V. All 97 sets lose that
row. The two stages summing at G also leave 4.6 mV of systematic offset
against 2 mV. The design review record lists the nMOS twin's headroom at
the top of Y among the items that the review of revision 6 did not check.

### 9.5 Next attempt

Attempt 6 of architecture section 2.7 is needed. The figures of attempt 5
name C_out, and within C_out the Miller CCOMP, 896 fF to 1586 fF or 55 % to
82 % of it, rather than MC1's drain. Neither change that attempt 6 lists as written reaches
it: a regulated cascode at MC1 and MC2 lowers the drain's share, and the
steered tails lower the spread of f_u. Attempt 6 needs a plan change that
first lowers the CCOMP that 45° needs, by inner OA poles at 8 times the
crossing with an offset row that still holds, or by compensation that does
not sit on X, with its own review.

## 10 Attempt 5, drawn and signed off

### 10.1 What was drawn

No candidate of section 9.3 predicts 50 MHz on any output, so none is
drawn, as architecture section 2.7 asks of a candidate that the corrected
model predicts to miss. The wide variant keeps the OA and the compensation
of attempt 1, the folded cascode with both pairs and a Miller CCOMP from G
to X. No device, node or planted fault changes, so the schematic writer,
the layout generator's list of devices and the fault list stay as they
were.

CCOMP changes. The first extraction of the top cell put 409 fF of wiring on
X and 759 fF on G, while the sizing carried 10 fF at X alone, and the
extracted loop kept 25.4° to 41.5° of margin against 50.5° to 62.9° on the
schematic. The sizing now takes the wiring of the extracted top cell, every
capacitor between two nodes of the circuit, from the wiring file that
`make wiring` writes, in place of the 10 fF at X. The loop model solves
those capacitors with the devices, and a node that a point leaves out, such
as the tail of a pair that does not conduct, takes its capacitors to
ground.

With that wiring, CCOMP for 50° reached the end of the sizing's grid of
sides at 40 um, where the model gave 49.5°, so the grid now runs to 60 um.
Sizing, layout and extraction were repeated until the side held, at
40.5 um, 3307 fF at tt against 1701 fF before. The larger CCOMP raised the
wiring from G to X from 75.3 fF to 144.1 fF, and the sizing on the
extraction of the 40.5 um layout keeps 40.5 um. `make wiring-check` in CI fails where the committed wiring
no longer matches the built layout.

### 10.2 Runs

The table below names the runs that the figures of this section come
from. All ran on the change that adds this section unless the table says
otherwise.

| run | command | figures |
|---|---|---|
| extracted | `signoff run signoff/moccii.toml -D variant=wide`, spec check 175 s | every extracted figure |
| schematic | `signoff sim signoff/moccii.toml dc offset startup ac zout noise loop --schematic -D variant=wide`, run by `make report` | every schematic figure |
| predicted with the wiring | `macro-conveyor predict moccii --variant wide`, into build/wide/predicted.csv | the predicted figures |
| predicted without the wiring | the loop model of the same sizing with the wiring left out, evaluated for this record | the margins and crossings beside the schematic |
| CCOMP trials | `signoff sim signoff/moccii.toml ac loop -D variant=wide` on a copy of the project at the extraction of the 29 um layout, with CCOMP edited to 35 um and then to 41 um in both the schematic and the extracted netlist | section 10.3 |
| CCOMP trials, predicted | the loop model of the sizing with the wiring of the 29 um layout, at the same sides, evaluated for this record | section 10.3 |
| response over Rx | `signoff sim signoff/moccii.toml ac --corner tt_1v80_27C --at rx=50k,200k -D variant=wide`, run by `make report` | section 10.6 |

The ac bench runs at Y = VDD/2, so each predicted bandwidth below is the
prediction at that Y. The loop bench gives the smallest margin over three
values of Y, and so does the prediction.

### 10.3 Loop margin with the extracted wiring

The table below gives the loop's smallest margin at each corner with CCOMP
of 40.5 um, predicted with the wiring beside the extracted bench, and
predicted without it beside the schematic.

| corner | predicted, with wiring | extracted | predicted, without wiring | schematic |
|---|---|---|---|---|
| tt_1v80_27C | 54.1° | 54.7° | 69.6° | 70.2° |
| ss_1v62_m40C | 62.4° | 60.7° | 75.2° | 73.7° |
| ss_1v62_125C | 57.8° | 58.4° | 70.7° | 71.4° |
| ss_1v98_m40C | 55.4° | 57.0° | 69.7° | 71.0° |
| ss_1v98_125C | 56.8° | 57.3° | 71.3° | 71.7° |
| ff_1v62_m40C | 59.0° | 52.7° | 73.8° | 69.0° |
| ff_1v62_125C | 52.9° | 51.8° | 68.8° | 68.4° |
| ff_1v98_m40C | 50.2° | 50.3° | 67.0° | 67.2° |
| ff_1v98_125C | 51.6° | 51.3° | 68.6° | 68.4° |

The wiring costs 13° to 17° of margin at every corner. The model follows
the bench within 1.7° at eight corners. It runs 6.3° high at ff_1v62_m40C,
where a pair whose tail has left saturation still conducts and the
operating point takes it as off (Design review record, finding 2.5).

Before CCOMP was resized, the model with the wiring of the 29 um layout was
set against the bench at three sides of CCOMP. The table below gives the
worst corner of each, which is ff_1v98_m40C throughout.

| CCOMP side | predicted | extracted bench |
|---|---|---|
| 29 um, as drawn then | 25.2° | 25.4° |
| 35 um, a trial | 40.0° | 40.2° |
| 41 um, a trial | 50.4° | 50.5° |

A test holds the model with the committed wiring to the loop bench on the
schematic with the same capacitors added, at tt_1v80_27C. They give 54.1°
and 54.7°, 1.58 MHz and 1.53 MHz, and the model with the wiring taken twice
gives 43.0°, outside the 3° that the test allows.

### 10.4 Outputs per corner

The table below gives the first fall of 3 dB of each output, predicted at
Y = VDD/2 with the wiring, on the schematic and on the extracted netlist.
ZM1 and ZM2 are equal on the schematic.

| corner | ZP, predicted | ZP, schematic | ZP, extracted | ZM1, predicted | ZM1 and ZM2, schematic | ZM1, extracted | ZM2, predicted | ZM2, extracted |
|---|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 179 MHz | none | 126.5 MHz | 61.1 MHz | none | 57.4 MHz | 56.4 MHz | 52.9 MHz |
| ss_1v62_m40C | 32.1 MHz | none | 167.5 MHz | 20.5 MHz | none | 83.2 MHz | 20.2 MHz | 70.2 MHz |
| ss_1v62_125C | 74.7 MHz | none | 67.1 MHz | 34.6 MHz | 124.2 MHz | 31.8 MHz | 32.4 MHz | 29.6 MHz |
| ss_1v98_m40C | none | none | 300.2 MHz | none | none | 94.9 MHz | none | 80.9 MHz |
| ss_1v98_125C | 77.0 MHz | none | 69.2 MHz | 36.7 MHz | 133.3 MHz | 33.8 MHz | 34.5 MHz | 31.6 MHz |
| ff_1v62_m40C | 33.9 MHz | none | 279.9 MHz | 20.5 MHz | none | none | 20.3 MHz | none |
| ff_1v62_125C | 83.4 MHz | none | 73.9 MHz | 37.8 MHz | 169.1 MHz | 35.5 MHz | 35.1 MHz | 33.1 MHz |
| ff_1v98_m40C | none | none | 470.4 MHz | none | none | none | none | none |
| ff_1v98_125C | 85.8 MHz | none | 75.9 MHz | 39.8 MHz | 198.0 MHz | 37.5 MHz | 37.2 MHz | 35.1 MHz |

"None" means no fall of 3 dB up to 10 GHz. The largest peak of the three
outputs is 33.9 dB to 34.5 dB on the extracted netlist and 30.3 dB to
32.1 dB on the schematic. On the extracted netlist ZP holds its row at
every corner, 67.1 MHz at worst, and ZM1 and ZM2 miss it at six corners,
29.6 MHz at worst. Before CCOMP was resized the sign-off run gave 60.1 MHz,
28.3 MHz and 26.7 MHz (MOCCII, wide variant: predicted beside simulated,
section 2, at the change before this section).

### 10.5 Model against the bench at the worst corner

The worst corner of the bandwidth rows is ss_1v62_125C and that of the
margin is ff_1v98_m40C, on the extracted netlist and in the prediction
alike. The table below gives the model's error there.

| figure | predicted | extracted | error of the model |
|---|---|---|---|
| margin, ff_1v98_m40C | 50.2° | 50.3° | -0.1° |
| crossing f_u, ff_1v98_m40C, Y = VDD/2 | 2.07 MHz | 2.04 MHz | +1.3 % |
| ZP fall, ss_1v62_125C | 74.7 MHz | 67.1 MHz | +11.2 % |
| ZM1 fall, ss_1v62_125C | 34.6 MHz | 31.8 MHz | +8.9 % |
| ZM2 fall, ss_1v62_125C | 32.4 MHz | 29.6 MHz | +9.3 % |

At the two -40 °C corners at 1.62 V the model is far from the bench. It
predicts ZP and ZM to fall at 20 MHz to 34 MHz, and the extracted outputs
fall at 70.2 MHz to 279.9 MHz or not at all. At both 1.98 V -40 °C corners
it predicts no fall where the extracted ZP falls at 300.2 MHz and
470.4 MHz. These are falls after a peak of about 28 dB to 34 dB, so a small
error in the peak's shape moves them far. The cause was not traced.

The table below gives the spread of the loop's crossing over the nine
corners and three values of Y.

| netlist | predicted | simulated |
|---|---|---|
| extracted, with the wiring | 0.441 MHz to 2.07 MHz, spread 4.69 | 0.730 MHz to 2.04 MHz, spread 2.79 |
| schematic, without the wiring | 0.459 MHz to 2.29 MHz, spread 4.99 | 0.761 MHz to 2.26 MHz, spread 2.97 |

The predicted spread is the larger because of its low end, at
ss_1v62_m40C with Y at the bottom of the sweep. There the model takes the
nMOS pair as off and gives gm_a 13.7 uS, against 29.1 uS at VDD/2, while
the bench crosses 1.66 times faster, so part of the nMOS pair still
conducts. Either spread stays more than twice the budget of 1.3.

### 10.6 Response over Rx

The table below gives the extracted response at tt_1v80_27C with Rx of the
specification and on either side (MOCCII, wide variant: predicted beside
simulated, section 8).

| Rx | ZP fall | ZM1 fall | ZM2 fall | peaking |
|---|---|---|---|---|
| 50 kOhm | 37.9 MHz | 8.22 MHz | 8.08 MHz | 28.1 dB |
| 100 kOhm | 126.5 MHz | 57.4 MHz | 52.9 MHz | 34.1 dB |
| 200 kOhm | 1000 MHz | none | none | 40.1 dB |

Halving Rx brings the first fall of ZM1 and ZM2 down to 8.1 MHz to
8.2 MHz, and doubling it leaves them without a fall up to 10 GHz. No value of Rx in this range gives 50 MHz on every output.

### 10.7 Rows held

Every row that held before this attempt still holds on the extracted
netlist. The table below sets the rows nearest their limits and the rows
that CCOMP moves beside their extracted figures before CCOMP was resized,
from the wide report at the change before this section.

| row | limit | CCOMP 29 um | CCOMP 40.5 um |
|---|---|---|---|
| supply_current | 160 uA or less | 153.1 uA, ff_1v98_m40C | 153.1 uA, ff_1v98_m40C |
| phase_margin | 45° or more | 25.4°, missed | 50.3° |
| bw_zp | 50 MHz or more | 60.1 MHz | 67.1 MHz |
| startup | 10 us or less | 2.64 us to 3.24 us | 2.50 us to 3.25 us |
| nonlin_zp | 0.5 % or less | 0.408 % | 0.408 % |
| gm_zm1_mc | -10.5 uS to -9.5 uS | -9.852 uS at worst | -9.902 uS at worst |
| gm_zm2_mc | -10.5 uS to -9.5 uS | -9.866 uS at worst | -9.867 uS at worst |
| offset, 3 sigma | 6 mV or less | 5.14 mV | 4.08 mV |

The row phase_margin now holds on the extracted netlist and leaves
signoff/pending. The supply at its worst corner, ff_1v98_m40C, is
153.1 uA on both netlists, against 154.0 uA predicted for the schematic at
the prediction's worst corner, ss_1v98_m40C.

CCOMP does not enter the offset and the mismatch rows, yet their extracted
figures moved, by a different amount with each layout of this attempt.
Their schematic figures are the same in every run, 4.11 mV and -9.843 uS,
so the change comes from the extracted netlist. Its devices are numbered
anew when the layout changes, and a fixed seed then most likely gives each
device another draw. This was not traced further.

### 10.8 Analysis

C_out binds. The outputs copy the current into X, (1/Rx + s·C_out)·V(Y),
and C_out now holds the 3307 fF of CCOMP, 62 % of the 5311 fF that the
model gives at worst. The extracted wiring raised the CCOMP that 50° needs
by 94 %. The 29 um layout put 759 fF of wiring on G and 409 fF on X, 75 fF
of it between the two, and coupled G to the OA's fold node FN2 by 136 fF.
Resizing CCOMP for the extracted margin raised the worst output bandwidths
by 11 % to 12 %, but it cannot move C_out under the 60 fF budget.

Attempt 6 of architecture section 2.7 is needed. As section 9.5 found, the
two changes that it lists do not reach the Miller CCOMP on X. Its plan
change must first lower the CCOMP that 45° needs, by inner OA poles at 8
times the crossing with the offset row still held, or by compensation that
does not sit on X. It must also count the wiring of the layout among its
budgets, since the wiring alone costs 13° to 17° of margin at this CCOMP.

### 10.9 What was not run

No candidate of section 9.3 was drawn. The ac bench runs at Y = VDD/2
alone, so the falls that the model predicts at the top of the sweep at
125 °C, 4.7 MHz on ZM1 at ss_1v62_125C, were not measured. The wire
resistance is not simulated in sign-off (signoff/pending, row
brief:extraction:moccii). The paper variant's CCOMP was not resized with
its wiring, since its loop model lumps the OA and holds no node for the
wiring, and its rows stand out of reach by their own record.

## 11 The drawn design under the passband reading

### 11.1 Reading

The specification reads each bandwidth row as the end of the 3 dB
passband. The end is the lowest frequency at which the output leaves the
band from 3 dB under to 3 dB over its 1 kHz value, so an output that rises
3 dB before it falls ends its passband at the rise. The ac post reads the
rows that way from this change on. It prints the first fall of 3 dB under
the 1 kHz value beside each passband as fall_zp_mhz, fall_zm1_mhz and
fall_zm2_mhz, figures that no row reads.

### 11.2 Runs

The table below names the runs that the figures of this section come from.

| run | command | figures |
|---|---|---|
| extracted | `signoff run signoff/moccii.toml -D variant=wide` on the change that adds this section, spec check 148 s | passbands and first falls on the extracted netlist |
| schematic | `signoff sim signoff/moccii.toml dc offset startup ac zout noise loop --schematic -D variant=wide`, run by `make report` | passbands on the schematic |
| predicted | `macro-conveyor predict moccii --variant wide` | passbands of the loop model |

### 11.3 Outputs per corner

The table below gives each output's passband on the extracted netlist, its
first fall beside it, and the passband of ZP on the schematic. "None" means
no fall of 3 dB up to 10 GHz.

| corner | ZP passband | ZM1 passband | ZM2 passband | ZP first fall | ZM1 first fall | ZM2 first fall | ZP passband, schematic |
|---|---|---|---|---|---|---|---|
| tt_1v80_27C | 0.389 MHz | 0.395 MHz | 0.395 MHz | 126.5 MHz | 57.4 MHz | 52.8 MHz | 0.453 MHz |
| ss_1v62_m40C | 0.348 MHz | 0.347 MHz | 0.348 MHz | 167.5 MHz | 83.2 MHz | 70.2 MHz | 0.403 MHz |
| ss_1v62_125C | 0.354 MHz | 0.359 MHz | 0.359 MHz | 67.1 MHz | 31.8 MHz | 29.6 MHz | 0.416 MHz |
| ss_1v98_m40C | 0.357 MHz | 0.360 MHz | 0.360 MHz | 300.2 MHz | 94.9 MHz | 80.9 MHz | 0.406 MHz |
| ss_1v98_125C | 0.356 MHz | 0.360 MHz | 0.360 MHz | 69.2 MHz | 33.8 MHz | 31.6 MHz | 0.417 MHz |
| ff_1v62_m40C | 0.419 MHz | 0.419 MHz | 0.420 MHz | 279.9 MHz | none | none | 0.494 MHz |
| ff_1v62_125C | 0.423 MHz | 0.431 MHz | 0.431 MHz | 73.9 MHz | 35.5 MHz | 33.1 MHz | 0.510 MHz |
| ff_1v98_m40C | 0.430 MHz | 0.437 MHz | 0.438 MHz | 470.4 MHz | none | none | 0.503 MHz |
| ff_1v98_125C | 0.425 MHz | 0.433 MHz | 0.434 MHz | 75.9 MHz | 37.5 MHz | 35.1 MHz | 0.511 MHz |

Every passband ends where its output rises 3 dB, and the outputs peak by
33.9 dB to 34.5 dB on the extracted netlist. The spread of the three
passbands is 0.15 % to 2.02 %, so the stretch row bw_spread holds. The loop
model predicts each passband at Y = VDD/2 within 5.7 % of the extracted
bench (MOCCII, wide variant: predicted beside simulated, section 2).

### 11.4 Analysis

CCOMP of 3307 fF from X to G holds G nearly still, so it loads X as a
capacitor to ground, and C_out is 3.7 pF to 5.3 pF in the model. The
outputs copy the current into X, (1/Rx + s·C_out)·V(Y), and leave the band
near 1/(2π·Rx·C_out), 0.30 MHz to 0.44 MHz, however late they fall. The
rows are missed by a factor of 116 to 144.

## 12 Attempt 6: CCOMP from G to VSS

### 12.1 What was tried

Architecture section 2.7 moves CCOMP from G to VSS and draws X at the floor
of the input pairs. The attempt was first predicted by the loop model in two
sets and then run on the schematic with hand edits of the committed netlist.

| set | what changes | where |
|---|---|---|
| model A | the committed choices with ccomp_placement "ground" | the ground/ figures of `macro-conveyor predict moccii --variant wide`, with the extracted wiring |
| model B | ccomp_placement "ground", bias_fraction 0.0625, tail_current_ua 3, fold_current_ua 3.5, gm/ID 18 on pair_p, 20 on pair_n and 15 on oa_sink at L = 0.5 um, oa_source at L = 1 um, x_wiring_ff 10 in place of the extracted wiring | `macro-conveyor size moccii --variant wide` on a copy of the project |
| schematic | the devices of the table of 12.2 edited in cells/wide/moccii.spice | `signoff sim signoff/moccii.toml dc offset startup ac loop --schematic -D variant=wide` on a copy of the project |

### 12.2 Schematic set

The table below gives the edits of the schematic set. Every other device
keeps its committed size.

| device | committed | attempt 6 |
|---|---|---|
| MOA1, MOA2 | 280/0.3, 56 fingers | 60/0.3, 12 fingers |
| MOA6, MOA7 | 60/0.5, 12 fingers | 12/0.5, 6 fingers |
| MC1 | 400/2, 80 fingers | 40/0.5, 8 fingers |
| MPB2 | 24/0.5, 48 fingers | 24/0.5, 12 fingers |
| CCOMP | 40.5 um from X to G | 90 um from G to VSS, about 16 pF |

An ngspice run at tt_1v80_27C with the gates of MN1 and MN2 held at the
level that puts X at 0.9 V, and an AC current into X, gives 91.3 fF at X at
10 MHz, so p_X lies at 17.4 MHz. Narrowing one group at a time, the pairs
to 1 um and MPB2 to 2 um, gives the shares of the pMOS pair (31.9 fF), the
nMOS pair (19.7 fF) and MPB2 (11.2 fF). At tt_1v80_27C the loop margin
rises with CCOMP as the table below gives.

| CCOMP side | margin | crossing | ZP passband |
|---|---|---|---|
| 10 um | -16.8° | 18.0 MHz | 6.22 MHz |
| 20 um | -5.6° | 14.9 MHz | 5.52 MHz |
| 30 um | 6.6° | 11.9 MHz | 4.81 MHz |
| 50 um | 22.4° | 5.84 MHz | 3.78 MHz |
| 70 um | 33.3° | 4.09 MHz | 3.21 MHz |
| 90 um | 42.4° | 3.03 MHz | 3.16 MHz |

### 12.3 Figures

The table below gives the 90 um set at every corner on the schematic.

| corner | ZP passband | ZM1 and ZM2 passband | margin |
|---|---|---|---|
| tt_1v80_27C | 3.16 MHz | 6.54 MHz | 42.4° |
| ss_1v62_m40C | 2.96 MHz | 5.97 MHz | 44.6° |
| ss_1v62_125C | 4.52 MHz | 4.15 MHz | 50.7° |
| ss_1v98_m40C | 3.28 MHz | 3.55 MHz | 40.8° |
| ss_1v98_125C | 4.75 MHz | 4.35 MHz | 48.3° |
| ff_1v62_m40C | 2.83 MHz | 2.96 MHz | 38.8° |
| ff_1v62_125C | 5.35 MHz | 4.85 MHz | 44.5° |
| ff_1v98_m40C | 3.41 MHz | 3.74 MHz | 34.8° |
| ff_1v98_125C | 5.67 MHz | 5.12 MHz | 42.2° |

The set loses rows that hold today. The margin is under 45° at 7 corners.
MC1 at 40/0.5 holds MN1's drain too loosely, so gm_zp reads 13.6 uS to
17.7 uS, gm_zm1 and gm_zm2 -11.8 uS to -13.8 uS, nonlin_zp 3.8 % to 9.9 %
and nonlin_zm1 and nonlin_zm2 2.1 % to 6.3 %, and every mismatch sample
misses its _mc row. The offset reads 6.11 mV at 3 sigma. The supply, the
gain and the start-up rows hold, the start-up at 4.5 us to 8.1 us.

The two model sets lose the margin too. Model A, the committed circuit
with CCOMP at G, predicts -36.2° at tt and -40.2° at worst with CCOMP at the
grid's end of 60 um, and passbands of 0.69 MHz at worst and 1.39 MHz at tt.
Model B, with the pairs at 1.5 uA a device and gm/ID of 18 and 20, and the
OA at 10.4 uA sped up toward the plan's pole budget, predicts 4.6° at tt and
1.5° at worst at the same 60 um, 1.14 MHz at worst, and 11.8 mV of offset at
tt against 6 mV.

### 12.4 Analysis

With CCOMP at G the loop crosses near gm_a·(gm1/2)·Rx/(2π·C_G), and
(gm1/2)·Rx is about 27, so each microsiemens of gm_a asks for 0.43 pF at G
for a crossing of 10 MHz. The committed OA of about 30 uS then needs about
13 pF, and the grid ends at 7.2 pF. At the floor of the pairs p_X reaches
17.4 MHz, but the cascode at X that the gm and linearity rows need is
400/2, and the OA's loads that the offset row allows keep the OA's own
poles at 0.85 to 4.1 times the crossing (oa_pole_ratio of models A and
B). Attempt 6 keeps neither the margin nor the held rows.

## 13 Attempt 7: Miller capacitor kept, the OA's transconductance on the output zero

### 13.1 What was tried

The Miller capacitor that the requirements name for the conveyor stays
from G to X. With CCOMP from G to X the loop closes near gm_a/(2π·CCOMP),
and the outputs carry (1/Rx + s·C_out)·V(Y) with C_out about CCOMP plus the
rest of X. The two cancel where gm_a·Rx·C_out/CCOMP is 1, so the attempt
lowers the currents of the OA's tails and folds to a quarter and CCOMP
with it. The pairs and the OA's loads keep their areas, so the offset keeps
its share of each.

The table below gives the edits of the committed netlist.

| device | committed | attempt 7 |
|---|---|---|
| MOA5, the pMOS tail | 2/1, 4 fingers | 0.5/1, 1 finger |
| MOA8, the nMOS tail | 8/0.5, 4 fingers | 2/0.5, 1 finger |
| MOA9, MOA10, the fold sources | 14/4, 14 fingers | 7/8, 7 fingers |
| CCOMP, G to X | 40.5 um | 20 um on the schematic, 20 um to 34 um on the extracted netlist |

The figures come from the runs below, each on a copy of the project.

| run | command | figures |
|---|---|---|
| schematic | `signoff sim signoff/moccii.toml dc offset startup ac loop --schematic -D variant=wide` with the edits in cells/wide/moccii.spice | 13.2 |
| extracted trials | `signoff sim signoff/moccii.toml ac loop -D variant=wide` with the same edits in both cells/wide/moccii.spice and the committed layout's extracted netlist, build/wide/extracted/moccii.spice | 13.3 |
| search | `macro-conveyor size moccii --variant wide --search 48`, seed 1, from the committed choices at ccomp_placement "miller", phase_margin_deg 60, tail_current_ua 0.375, fold_current_ua 0.5, gm/ID 24.3 on pair_p, 26.8 on pair_n and 25.5 on oa_sink, oa_source at L = 8 um, inside tail currents of 0.25 uA to 0.6 uA, fold currents of 0.4 uA to 0.9 uA, margins of 45° to 70°, gm/ID of 23 to 25 on pair_p, 26 to 27 on pair_n and 24.5 to 26 on oa_sink at L = 1 um or 2 um | 13.3 |

### 13.2 Schematic

The table below gives the schematic at every corner with CCOMP of 20 um.

| corner | ZP passband | ZM1 and ZM2 passband | margin |
|---|---|---|---|
| tt_1v80_27C | 1.27 MHz | 1.37 MHz | 59.8° |
| ss_1v62_m40C | 1.14 MHz | 1.21 MHz | 61.7° |
| ss_1v62_125C | 1.49 MHz | 1.69 MHz | 64.0° |
| ss_1v98_m40C | 1.21 MHz | 1.29 MHz | 61.4° |
| ss_1v98_125C | 1.51 MHz | 1.71 MHz | 66.0° |
| ff_1v62_m40C | 1.23 MHz | 1.31 MHz | 51.6° |
| ff_1v62_125C | 1.29 MHz | 1.41 MHz | 56.4° |
| ff_1v98_m40C | 1.30 MHz | 1.40 MHz | 51.7° |
| ff_1v98_125C | 1.32 MHz | 1.44 MHz | 58.1° |

Every binding and mismatch row that holds today holds on this schematic.
The offset is 3.97 mV at 3 sigma, the supply 145.9 uA to 148.3 uA, start-up 1.8 us to 5.0 us,
nonlin_zp 0.41 % at worst, and every mismatch sample holds its _mc row.

Over temperature the cancellation holds only near one end. With CCOMP of
40.5 um and the same OA, the worst output reaches 9.1 MHz to 11.2 MHz at
the 125 °C corners and 8.0 MHz at tt_1v80_27C, while ff_1v62_m40C and
ff_1v98_m40C rise 3 dB at 0.87 MHz to 1.11 MHz. The loop's crossing, which
follows the OA's transconductance that the outputs carry above it, falls
by 1.37 to 1.47 from -40 °C to 125 °C at one process and supply and spreads
by 2.19 over the nine corners (loop bench, CCOMP of 20 um), while 1/Rx and
the zero 1/(2π·Rx·C_out) do not move.

### 13.3 Extracted wiring

The table below gives the extracted trials at their worst corner. The
committed layout's extraction holds 480.2 fF on X and 841.5 fF on G, 144.1 fF
of it between the two (MOCCII, wide variant: predicted beside simulated,
section 7).

| CCOMP side | margin | worst passband |
|---|---|---|
| 20 um | 18.3° at ff_1v62_m40C | 0.574 MHz, ZP at ss_1v62_m40C |
| 28 um | 38.4° at ff_1v62_m40C | 0.478 MHz, ZP at ss_1v62_m40C |
| 34 um | 49.6° at ff_1v62_m40C | 0.454 MHz, ZM1 at ff_1v62_m40C |

The search's 47 sets with a figure predict passbands of 0.069 MHz to
0.50 MHz with the extracted wiring, the best at 46.5° with CCOMP of
1027 fF. The wiring on G and between G and X raises the CCOMP that 45°
needs from 20 um on the schematic to 34 um, and the passband that remains
lies 1.3 times above the drawn design's.

## 14 Attempt 8: the OA's output divided, its mirror filtered, VB held and the cascodes shortened

### 14.1 What was tried

Attempt 8 asks how wide the passband can get with the Miller capacitor kept,
whatever it costs the other rows. It was run on the schematic alone, with
the edits of the table below, and the loop model does not hold its devices.
Three of the elements are ideal, which a signed-off block may not keep.

| element | committed | attempt 8 | purpose |
|---|---|---|---|
| MOA14 | 7/0.5, 14 fingers | 2/0.5, 4 fingers | a quarter of FN2's current reaches G |
| MOA16, new | none | nfet 6/0.5, 12 fingers, FN2 to VDD, gate VCN | takes the other three quarters |
| MOA15, new | none | pfet 3/0.5, 6 fingers, FP2 to VSS, gate VCP | takes three quarters of FP2's current beside MOA12 |
| MOA4's gate | MIRROR | node MG, an ideal 100 MOhm from MIRROR and an ideal 2 pF to VSS | the mirror acts below about 800 Hz alone, so its pole leaves the loop |
| VB | bias node | an ideal 20 pF to VSS | holds the gates of MN3 and MN4 still |
| MC1 to MC4 | 400/2, 80 fingers | 40/0.5, 8 fingers | less capacitance at X and at the cascodes' sources |
| CCOMP, G to X | 40.5 um | 10 um | |

The run is `signoff sim signoff/moccii.toml dc offset startup ac loop
--schematic -D variant=wide` on a copy of the project.

### 14.2 Figures

The table below gives the set at every corner.

| corner | ZP passband | ZM1 and ZM2 passband | margin |
|---|---|---|---|
| tt_1v80_27C | 1454 MHz | 1223 MHz | 76.6° |
| ss_1v62_m40C | 569 MHz | 1379 MHz | 80.3° |
| ss_1v62_125C | 2938 MHz | 30.5 MHz | 79.1° |
| ss_1v98_m40C | 331 MHz | 698 MHz | 78.2° |
| ss_1v98_125C | 2607 MHz | 36.8 MHz | 79.0° |
| ff_1v62_m40C | 882 MHz | 1198 MHz | 76.4° |
| ff_1v62_125C | 3787 MHz | 21.4 MHz | 75.7° |
| ff_1v98_m40C | 555 MHz | 716 MHz | 73.3° |
| ff_1v98_125C | 3388 MHz | 25.9 MHz | 75.5° |

ZP holds its row at every corner, and ZM1 and ZM2 miss it at the four
125 °C corners, 21.4 MHz at worst. The set loses nearly every other row.
gain_yx reads 0.9942 at ss_1v62_m40C, gm_zp 10.56 uS to 11.33 uS at every
corner, gm_zm1 and gm_zm2 -10.51 uS at ff_1v62_125C, nonlin_zp 1.9 % to
4.8 %, nonlin_zm1 and nonlin_zm2 1.1 % to 2.7 %, the offset 16.1 mV at 3
sigma, and V(X) settles within 5 mV of V(Y) at no corner. With MC1 and MC2
at their committed 400/2, MC3 and MC4 at 40/0.5, VB on a cap_mim_m3_1 of
70 um and MOA14 at 2 of 14 fingers, the changes give 2.26 MHz at worst,
at ss_1v98_125C.

### 14.3 Analysis

The passband of attempt 8 comes mostly from the cascodes. MC1 at 40/0.5
removes most of X's capacitance, but its gm·r_o cannot hold MN1's g_ds of
about 18 uS at the drain voltage that the headroom leaves, so the gm and
linearity rows fail, as in attempt 6. With MC1 kept, the same OA changes
give 2.26 MHz. With all four cascodes at 400/2, the divided output, the
filtered mirror and the capacitor on VB alone give gain_yx of 0.9943 at one
corner and a systematic offset of up to -4.3 mV, so the OA's DC balance
suffers as well. The cause of the offset of 16.1 mV at 3 sigma was not
traced.

## 15 Conclusion

### 15.1 Rows over the three attempts

The table below sets the three attempts on the passband beside the drawn
design. Each figure is the worst of the nine corners.

| figure | drawn, extracted | attempt 6, schematic | attempt 7, schematic | attempt 7, extracted trial at 34 um | attempt 8, schematic |
|---|---|---|---|---|---|
| ZP passband | 0.348 MHz | 2.83 MHz | 1.14 MHz | 0.455 MHz | 331 MHz |
| ZM1 and ZM2 passband | 0.347 MHz | 2.96 MHz | 1.21 MHz | 0.454 MHz | 21.4 MHz |
| margin | 50.3° | 34.8° | 51.6° | 49.6° | 73.3° |
| held rows lost | none | margin, gm, linearity, offset, _mc | none | not run | gain, gm, linearity, offset, start-up, _mc |

### 15.2 Why 50 MHz is out of reach

Three facts of the circuit bind, each measured above.

1. The cascode at X must be about 400/2 for the gm and linearity rows,
   since MN1 runs about 65 mV above its V_DS,sat and its g_ds is about
   18 uS. A cascode of 40/0.5 moves gm_zp to 13.6 uS or more (attempt 6)
   and to 10.56 uS or more with its neighbours changed too (attempt 8).
2. The offset row keeps the OA's loads large and slow, so CCOMP at G
   cannot reach a margin of 45° inside the grid (attempt 6, models A and B).
3. With the Miller capacitor, a flat passband needs the OA's
   transconductance on 1/Rx, and the loop's crossing that follows it falls
   by 1.37 to 1.47 from -40 °C to 125 °C while the zero at the output
   stands still (attempt 7). The extracted wiring of the committed layout
   then asks for CCOMP of 34 um, and the passband falls back to 0.45 MHz.

The three rows therefore stand in signoff/pending as unmet. The drawn
design ends its passband at 0.347 MHz at ss_1v62_m40C after extraction.
The widest passband of an attempt that keeps every held row is 1.14 MHz at
ss_1v62_m40C, attempt 7 on the schematic.

### 15.3 Design left in place

The drawn design stays that of attempt 5. Attempt 7, the one attempt that
keeps every held row, was not drawn. On the committed layout's extracted
wiring it moves the worst passband from 0.35 MHz to 0.45 MHz, still 110
times short of the row, and it slows start-up at ss_1v62_m40C from 2.3 us
to 5.0 us on the schematic.

### 15.4 What was not run

Attempts 6 and 8 were not run on an extracted netlist, and attempt 8 was not
predicted, since the loop model holds neither its divided output nor its
filtered mirror. No attempt was laid out. The ac bench runs at Y = VDD/2
alone. Attempt 7's extracted trials edit device sizes in an extraction of
the committed layout, so their wiring is that layout's and not one drawn for
the edits.
