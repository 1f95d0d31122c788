# Fault draws that survived on the wide schematic

## 1 Purpose

Random fault draws were run at the review of commit e510ead on copies of the
wide schematic netlist, with `signoff run --only spec` at the nine corners.
Seven draws were valid and three were caught. This record answers the four
survivors. Each is either shown equivalent under the test conditions of the
specification, or the figure that would catch it is named.

Random draws were run again at the review of commit 5257235. Section 6
answers the two draws of that review that no row caught.

## 2 Runs

Each survivor was run on its own copy of the project at the change that adds
this record. One line of cells/wide/moccii.spice was edited as the table
below gives, and nothing was rebuilt. The copies' benches were the committed
ones, with more node voltages and currents printed by the dc bench. The
three of those that this record uses are named where they are used.

| survivor | edit of the netlist line |
|---|---|
| MPB10 at 1.25 times its width | W = 3 to W = 3.75, nf = 6 kept |
| MNB12 at 0.8 times its width | W = 16 to W = 12.8, nf = 8 kept |
| MC3 with its gate on its drain | gate VC to ZM1 |
| MPB7 at twice its length | L = 1 to L = 2 |

Every copy, and an unedited copy for the reference figures, ran
`signoff sim signoff/moccii.toml dc --schematic -D variant=wide` at the nine
corners and over the 40 mismatch samples. The unedited copy and the MC3 copy
also ran the zout bench the same way. The fold margins of section 3.2 come
from a second dc run of the unedited and the MNB12 copies at the nine
corners without samples. A range below gives the nine corners, and a figure
without a corner is the worst of them.

## 3 Survivors

### 3.1 MPB10 at 1.25 times its width

MPB10 is the cascode of the pMOS reference branch, so its width sets only the
drain of MPB9. The table below gives the figures that moved most.

| figure | without the fault | with the fault |
|---|---|---|
| margin of MPB9 | 74.6 mV to 112.6 mV | 78.1 mV to 115.3 mV |
| quiescent current of ZM1 and ZM2 | 0.302 uA at ss_1v62_125C | 0.183 uA at ss_1v62_125C |
| supply current | 149.8 uA to 153.1 uA | 149.7 uA to 153.1 uA |
| gm_zm1 and gm_zm2 | -10.050 uS | -10.049 uS |
| nonlin_zp | 0.408 % | 0.404 % |

MPB9's margin rises by 9 mV or less, and the four output sources, whose own
cascodes hold their drains, lose 0.06 uA or less of 25 uA. ZP's
quiescent current does not move, because MN2 copies MN1 and the X loop sets
MN1 to the X source. Every row figure moves in its fourth digit. The draw is
therefore equivalent under the test conditions, and no figure short of the
quiescent current at 0.1 uA resolution sees it.

### 3.2 MNB12 at 0.8 times its width

MNB12 feeds the diode that biases the two folded-cascode sources of the OA,
MOA9 and MOA10. The table below gives the figures that moved.

| figure | without the fault | with the fault |
|---|---|---|
| fold current of MOA9 | 2.20 uA to 2.45 uA | 1.72 uA to 1.97 uA |
| fold_margin_ua | 0.527 uA to 0.625 uA | 0.048 uA to 0.131 uA |
| supply current | 149.8 uA to 153.1 uA | 148.0 uA to 151.4 uA |
| systematic offset | 0.164 mV to 0.262 mV | 0.097 mV to 0.153 mV |
| gain_yx, gm rows, nonlin rows | | change in the fourth digit |

The fold current of MOA9 was one of the three added prints of the copies.
fold_margin_ua is the fold current less the nMOS tail, that is the current
left in a fold when the nMOS pair steers its whole tail into it. The draw is
not equivalent. It leaves 48 nA at ss_1v62_125C where 0.53 uA stood. A fold
that runs dry latches the OA with G at VDD, as a full-circuit run of the
first wide sizing showed, and the sizing therefore refuses a fold current at
or under the nMOS tail. The figure that catches the draw is fold_margin_ua,
which the bias bench of the wide variant now prints at every corner and which
the sizing predicts under the same name. It is an inner figure, so the
datasheet need not carry it.

### 3.3 MC3 with its gate on its drain

ZM1 is held at 0.9 V by its source in every bench, so the fault moves MC3's
gate from VC to 0.9 V. VC, now printed by the dc bench as vc_v, is 0.909 V at
tt_1v80_27C but runs from 0.871 V (ff_1v62_125C) to 0.948 V (ss_1v98_m40C),
so MN3's drain moves by up to 40 mV against MN4's. The table below gives the
figures that moved.

| figure | without the fault | with the fault |
|---|---|---|
| gm_zm1 | -9.982 uS to -10.050 uS | -9.924 uS to -10.205 uS |
| gm_zm2 | equal to gm_zm1 at every corner | -9.798 uS to -10.097 uS |
| gm_zm1 - gm_zm2 at ff_1v62_125C | 0 | -0.39 uS |
| rz_zm1 (zout bench) | 9.04 Mohm to 12.57 Mohm | 0.068 Mohm to 0.224 Mohm |
| rz_zm2 (zout bench) | 9.04 Mohm to 12.57 Mohm | 8.99 Mohm to 12.51 Mohm |
| nonlin_zm1 | 0.172 % | 0.193 % |

The draw is not equivalent. With its gate on its drain MC3 no longer
shields MN3, so the resistance into ZM1 falls by 45 to 171 times over the
corners, and the two ZM outputs, equal without the fault, split by up to
3.9 %. Both stay inside the ±5 % windows of gm_zm1 and gm_zm2, and over the
mismatch samples gm_zm2 comes to -9.662 uS (sample 11) against the -9.5 uS
limit. The figure
that catches the draw is rz_zm1, 0.068 Mohm against the 1 Mohm of its row,
but that row is a stretch row and gates nothing. The datasheet carries the
output resistances already as stretch rows, and it should also carry the
match of gm_zm1 to gm_zm2, which no row measures.

### 3.4 MPB7 at twice its length

MPB7 is the bottom device of ZM2's source. The table below gives the figures
that moved.

| figure | without the fault | with the fault |
|---|---|---|
| current of MPB7 | 24.86 uA to 25.11 uA | 9.43 uA to 13.90 uA |
| margin of MPB7 | 72.0 mV to 114.4 mV | 104.1 mV to 200.2 mV |
| iq_zm2_ua | 0.302 uA to 0.954 uA | -10.40 uA to -15.09 uA |
| supply current | 149.8 uA to 153.1 uA | 135.8 uA to 141.0 uA |
| gm_zm2, nonlin_zm2 | | unchanged in the fourth digit |

The current of MPB7 and its margin were among the added prints of the
copies. The draw is not equivalent. ZM2 takes 10.4 uA to 15.1 uA of
quiescent current into the cell, three to five times the 3 uA full scale of
the linearity rows, while its slope and linearity do not move. The supply current falls,
which the supply row, a maximum, cannot see. The figure that catches the
draw is the quiescent current of ZM2, which the dc bench now prints as
iq_zm2_ua, with iq_zp_ua and iq_zm1_ua, at every corner and over the
mismatch samples. The datasheet should carry the quiescent current of each
output with its spread, because the next block integrates the outputs'
currents. Over the 40 samples of the unedited copy at tt_1v80_27C its sigma
is 0.55 uA on ZP and 2.0 uA on ZM1 and ZM2.

## 4 Hand check of the quiescent current

iq_zm2_ua is the current of the 0.9 V source, positive when it leaves the
cell. At tt_1v80_27C without the fault MN4 carries 25.03 uA - 0.58 uA =
24.45 uA. With the fault MPB7 gives 11.01 uA, so by hand ZM2 gives
11.01 uA - 24.45 uA = -13.44 uA, against -13.45 uA simulated.

## 5 What was not run

The copies ran the dc bench, and two of them the zout bench, on the
schematic only. The ac, loop, offset, noise and startup benches were not run
on them, and no copy was laid out or extracted. No own row was added for the
quiescent currents, the fold margin or the ZM match, since the specification
names no limit for them.

## 6 Survivors of the review of 5257235

Random fault draws were run at the review of commit 5257235 on the wide
schematic with seed 20261227. Six draws were made and four were caught. This
section answers the two survivors in the form of sections 2 to 5.

### 6.1 Runs

Each survivor was run on its own copy of the project at commit 79a8495, and
an unedited copy gave the reference figures. The wide schematic netlist of
79a8495 differs from that of 5257235 only in CCOMP, whose side is 29 um
against 28.5 um, so neither draw's device line has changed since the review.
One line of cells/wide/moccii.spice was edited in each draw's copy as the
table below gives, and nothing was rebuilt.

| survivor | edit of the netlist line |
|---|---|
| MNB5 at half its width | W = 12 to W = 6, L = 8 and nf = 12 kept |
| MPB2 at half its length | L = 0.5 to L = 0.25, W = 24 and nf = 48 kept |

Every copy ran `signoff sim signoff/moccii.toml BENCH --schematic -D
variant=wide` for the dc, bias, startup, ac, zout, loop and noise benches
at the nine corners, and for the offset bench over the 40 mismatch samples
of its row at tt_1v80_27C. The dc bench also ran over the 40 samples at
tt_1v80_27C that its mismatch rows ask for. The figures below come from
the last run of each bench on each copy. A figure below names the bench
that printed it. A range gives the nine corners, and a figure over the
samples says so.

The copies' dc and bias benches printed more than the committed ones. The
dc bench added node voltages, device currents and margins at Y = VDD/2, the
gm, gmb and gds of MPB1, MPB2, MNB1, MNB2 and MN3 there, and two resistances
over the sweep. The resistance of the X source is the swing of V(X) between
the ends of the sweep over the change of MPB2's current, and the resistance
of the sink at S is the swing of V(S) over the change of MNB2's current.
The dc bench also added the least margin of MNB2 and of MPB2 over the
sweep. The bias bench added the margins of MNB2 and MPB2 at the top of the
sweep, which equal those least margins at all nine corners. Every added
figure probes devices by name, so it stands on the schematic alone. The
added figures are marked in the tables below.

The ac bench gave no row figure on the wide schematic in any of the three
copies. ZP never falls 3 dB below its 1 kHz value up to 10 GHz, and the
post then exits with an error, so sign-off takes none of its figures. The
bandwidths of ZM1 and ZM2 quoted below are those that the post printed
before it exited.

### 6.2 MNB5 at half its width

MNB5 is the diode that turns the 3.4 uA to 3.8 uA of MPB12 into VCN. VCN
drives the gates of the three nMOS sink cascodes, MNB4 under IBIAS, MNB2 of
the 4·IBIAS sink at S and MNB7 under PB, and of the OA's folded cascodes
MOA13 and MOA14. At half the width VCN rises by 51 mV to 79 mV, and the
sources of those cascodes rise with it, SN by 36 mV to 51 mV. Node S is
held by MN3 and MN4 and moves by less than 0.4 mV, so MNB2's drain-source
voltage falls by as much as SN rises. The table below gives the figures
that moved, from the runs of the unedited and the MNB5 copies.

| figure | without the fault | with the fault |
|---|---|---|
| vcn_v (dc) | 0.628 V to 0.740 V | 0.695 V to 0.802 V |
| margin of MNB2 at the top of the sweep (bias, added) | 6.4 mV (ff_1v98_125C) to 40.5 mV | -38.1 mV (ff_1v98_125C) to -4.5 mV |
| least margin of MNB2 over the sweep, 40 samples (dc, added) | 11.0 mV to 37.4 mV | -30.6 mV to -9.3 mV |
| margin_mnb2_mv at the bottom of the sweep (bias) | 16.9 mV to 48.6 mV | -30.2 mV to 2.4 mV (ss_1v62_m40C) |
| margin of MNB1 (dc, added) | 25.4 mV to 55.9 mV | 64.0 mV to 107.4 mV |
| sink_ua (bias) | 101.8 uA to 102.7 uA | 102.0 uA to 102.5 uA |
| resistance of the sink at S (dc, added) | 65 kohm to 156 kohm | 34 kohm to 60 kohm |
| gm_zm1 and gm_zm2 (dc) | -10.050 uS to -9.982 uS | -9.979 uS to -9.877 uS |
| gm_zm1_mc, sample nearest the limit (dc) | -9.843 uS (sample 30) | -9.743 uS (sample 30) |
| gm_zp + gm_zm1 (dc) | 0.098 uS to 0.172 uS | 0.191 uS to 0.258 uS |
| margin of MOA3 (dc, added) | 31.2 mV to 59.8 mV | 77.5 mV to 125.5 mV |
| t0_db (loop) | 88.6 dB to 92.9 dB | 91.7 dB to 98.5 dB |
| pm_deg (loop) | 50.5 deg to 62.9 deg | 52.0 deg to 64.8 deg |
| rx_ohm (zout) | 2.24 ohm to 3.13 ohm | 1.18 ohm to 2.19 ohm |
| vos_mv, systematic offset (dc) | 0.164 mV to 0.262 mV | 0.086 mV to 0.182 mV |
| offset row, 3 sigma over 40 samples (offset) | 4.37 mV | 4.29 mV |
| ZM1 and ZM2 fall 3 dB (ac post) | 109.6 MHz to 142.2 MHz at the four 125 C corners, none elsewhere | 100.3 MHz to 127.7 MHz there, and 202.8 MHz at tt_1v80_27C |
| idd_ua (dc) | 149.8 uA to 153.1 uA | 149.1 uA to 152.2 uA |
| settle_us (startup) | 1.87 us to 2.29 us | 1.83 us to 2.23 us |
| gm_zp (dc) | 10.118 uS to 10.177 uS | 10.121 uS to 10.182 uS |
| nonlin_zp (dc) | 0.408 % at ss_1v62_125C | 0.408 % at ss_1v62_125C |
| nonlin_zm1 and nonlin_zm2 (dc) | 0.172 % at ss_1v62_125C | 0.166 % at ss_1v62_125C |
| rz_zm1 and rz_zm2 (zout) | 9.04 Mohm to 12.57 Mohm | 8.61 Mohm to 12.36 Mohm |
| fold_margin_ua (dc, added) | 0.527 uA to 0.625 uA | 0.502 uA to 0.592 uA |
| in_zp_pa (noise) | 6.47 pA/rtHz to 7.26 pA/rtHz | 6.47 pA/rtHz to 7.26 pA/rtHz |

The draw is not equivalent. MNB2, the cascode of the sink at S, leaves
saturation at every corner and in every sample, by 4.5 mV to 38.1 mV at the
top of the sweep. The sink's current holds within 0.6 uA, because MNB1
below it gains the voltage that MNB2 loses, but the sink's resistance falls
to less than half. The ZM outputs take their signal from this sink. MN3 and
MN4 carry what MN1 and MN2 leave of its current, and S moves to share out
each change, so a sink of lower resistance keeps more of the change from
MN3 and MN4. gm_zm1 and gm_zm2 lose 0.45 % to 1.06 % of their magnitude,
and ZP and the ZM outputs now differ by 1.9 % to 2.5 % where they differed
by 1.0 % to 1.7 %. Every row holds, and the nearest, gm_zm1_mc, keeps
0.24 uS to its -9.5 uS limit. On the OA's side the draw helps. FN1 and FN2
rise with VCN, MOA3 and MOA4 gain 44 mV to 67 mV of margin, and the loop
gain rises by 3.2 dB to 6.4 dB.

The figure that catches the draw is the margin of MNB2 at the top of the
sweep, held against 0 mV. The unedited copy clears it at every corner and
in every sample, by 6.4 mV at least at ff_1v98_125C, and the fault misses
it at every corner and in every sample. The bias bench of the copies printed MNB2's
margin only at the bottom of the sweep, where S stands highest, and there
the fault still leaves 2.4 mV at ss_1v62_m40C, so that print sees the draw
at eight corners of nine. The project's bias bench now also prints the
margin at the top of the sweep as margin_mnb2_top_mv. The small-signal prediction of the sizing gives
gm_zm1 and gm_zm2 no term for the sink's resistance, so it cannot see the
draw either.

### 6.3 MPB2 at half its length

MPB2 is the cascode of MPB1, which sources IBIAS into X. The loop holds X
at V(Y), and MN1 carries the X source's current less that of Rx, so the X
source's conductance adds to 1/Rx in every output's transconductance. At
half the length MPB2's gds at Y = VDD/2 rises about fourfold, from 2.45 uS
to 3.45 uS over the corners to 9.15 uS to 13.82 uS (dc, added). Its V_SG
falls as well, so that P1 drops by 41 mV to 109 mV. The table below gives
the figures that moved, from the runs of the unedited and the MPB2 copies.

| figure | without the fault | with the fault |
|---|---|---|
| resistance of the X source (dc, added) | 14.1 Mohm to 23.4 Mohm | 7.8 Mohm to 13.8 Mohm |
| resistance of the X source, 40 samples (dc, added) | 16.4 Mohm to 27.0 Mohm | 9.7 Mohm to 13.2 Mohm |
| current of MPB2 (dc, added) | 24.86 uA to 25.11 uA | 25.17 uA to 25.50 uA |
| margin of MPB1 (dc, added) | 72.7 mV to 113.7 mV | 126.2 mV to 222.6 mV |
| margin of MPB2 at the top of the sweep (bias, added) | 99.1 mV (ff_1v62_125C) to 358.9 mV | 16.2 mV (ff_1v62_125C) to 337.5 mV |
| iq_zp_ua (dc) | -0.013 uA to 0.015 uA | -0.465 uA (ss_1v62_125C) to -0.211 uA |
| iq_zp_ua, 40 samples (dc) | -0.90 uA to 1.35 uA | -1.31 uA to 1.03 uA |
| iq_zm1_ua and iq_zm2_ua (dc) | 0.302 uA to 0.954 uA | 0.754 uA to 1.178 uA |
| gm_zp (dc) | 10.118 uS to 10.177 uS | 10.143 uS to 10.252 uS |
| gm_zp_mc, sample nearest the limit (dc) | 10.345 uS (sample 15) | 10.388 uS (sample 15) |
| gm_zm1 and gm_zm2 (dc) | -10.050 uS to -9.982 uS | -10.078 uS to -10.019 uS |
| nonlin_zp (dc) | 0.408 % at ss_1v62_125C | 0.435 % at ss_1v62_125C |
| nonlin_zm1 and nonlin_zm2 (dc) | 0.172 % at ss_1v62_125C | 0.190 % at ss_1v62_125C |
| in_zp_pa (noise) | 6.47 pA/rtHz to 7.26 pA/rtHz | 6.54 pA/rtHz to 7.47 pA/rtHz |
| rz_zp (zout) | 5.93 Mohm to 8.42 Mohm | 5.88 Mohm to 8.27 Mohm |
| idd_ua (dc) | 149.8 uA to 153.1 uA | 150.1 uA to 153.3 uA |
| rx_ohm, rz_zm1, rz_zm2, pm_deg, t0_db, settle_us, offset, ZM1 and ZM2 fall 3 dB | | move by 1.3 % or less |

The draw is not equivalent, though every row holds with its margin nearly
unchanged. The X source's resistance halves at every corner and in every
sample, and its current rises by 0.23 uA to 0.45 uA, because MPB1 gains
41 mV to 109 mV between source and drain. The transconductances of all
three outputs grow by the added conductance at X, 0.02 uS to 0.07 uS.
nonlin_zp at ss_1v62_125C moves 0.027 points nearer its 0.5 % limit, as
MPB2's margin falls to 28 mV there and to 16.2 mV at ff_1v62_125C at the
top of the sweep. ZP's source, MPB3 and MPB4, is built as the X source is,
so ZP's quiescent current is the difference of the two. The fault moves it
from 0.016 uA or less to -0.21 uA to -0.47 uA at the nine corners.

The figure that catches the draw is ZP's quiescent current at the corners,
iq_zp_ua, which the dc bench prints already. Its spread over the samples,
0.55 uA sigma at tt_1v80_27C, covers the shift, so a limit on the samples
would not see it. A limit on the value without mismatch, in the manner of
offset_systematic, would, since the unedited copy stays within 0.016 uA of
zero at every corner. The resistance of the X source shows the cause. No
bench prints it, although the sizing's prediction of the transconductances
holds a term for it.

### 6.4 Hand checks of the two resistances

The resistance of the sink at S and that of the X source are new kinds of
figure in this record. Both are checked at tt_1v80_27C against the
resistance of a cascode, r = 1/gds1 + (1 + (gm2 + gmb2)/gds1)/gds2, with
device 1 at the bottom and device 2 the cascode. The small-signal
parameters are those that the dc runs of the copies printed at Y = VDD/2.
The table below compares the hand figures with the simulated ones.

| figure | by hand | simulated |
|---|---|---|
| resistance of the sink at S, unedited copy | 104.6 kohm | 105.0 kohm |
| resistance of the sink at S, MNB5 copy | 46.0 kohm | 46.3 kohm |
| gm_zm1, MNB5 copy | -9.924 uS | -9.925 uS |
| resistance of the X source, unedited copy | 21.7 Mohm | 20.9 Mohm |
| resistance of the X source, MPB2 copy | 11.3 Mohm | 11.2 Mohm |
| rise of gm_zp, MPB2 copy | 0.042 uS | 0.044 uS |
| change of iq_zp_ua, MPB2 copy | -0.328 uA | -0.328 uA |

For the sink, the unedited copy gives gds1 = 153.0 uS for MNB1, and
gm2 = 2197 uS, gmb2 = 453.6 uS and gds2 = 186.9 uS for MNB2. So
r = 6.54 kohm + 18.33/186.9 uS = 104.6 kohm. The MNB5 copy gives
gds1 = 64.2 uS, gm2 = 2036 uS, gmb2 = 411.8 uS and gds2 = 1289 uS, so
r = 15.58 kohm + 39.15/1289 uS = 46.0 kohm. MNB2 in triode has seven times
the gds, and MNB1 with more voltage has less than half.

The sink sets the ZM transconductance as follows. A change of the current
in MN1 and MN2 moves S until MN3, MN4 and the sink together take it up, so
the sink takes the fraction 1/(1 + 2·gms3·r) of it, where gms3 = gm + gmb
of MN3 is 648.0 uS in both copies. The fraction is 1/137.0 = 0.73 % in the
unedited copy and 1/60.9 = 1.64 % in the MNB5 copy. gm_zm1 should thus
go from -10.016 uS by the factor 0.9836/0.9927 to -9.924 uS, against
-9.925 uS simulated. Without the factor 2 the hand figure would be
-9.835 uS.

For the X source, the unedited copy gives gds1 = 6.377 uS for MPB1, and
gm2 = 317.6 uS, gmb2 = 68.1 uS and gds2 = 2.857 uS for MPB2. So
r = 0.157 Mohm + 61.48/2.857 uS = 21.7 Mohm, against 20.9 Mohm over the
sweep. The MPB2 copy gives gds1 = 3.339 uS, gm2 = 343.2 uS, gmb2 = 73.6 uS
and gds2 = 11.40 uS, so r = 0.299 Mohm + 125.8/11.40 uS = 11.3 Mohm,
against 11.2 Mohm. The hand figure holds at Y = VDD/2, while the simulated
one is the slope between the ends of the sweep, where MPB2's margin falls
at the top. The hand figures therefore lie 1 % to 4 % high.

The transconductances should rise by the added conductance at X,
1/11.18 Mohm - 1/20.88 Mohm = 0.042 uS, against 0.044 uS for gm_zp at
tt_1v80_27C. Over the nine corners the rise of gm_zp lies within 0.003 uS
of the rise of that conductance. At Y = VDD/2 almost no current flows in
Rx, so MN1 and MN2 carry the X source's current, and ZP's quiescent current
should fall by the 0.328 uA by which MPB2's current rose. It falls by
0.328 uA, and at the other eight corners the two agree within 0.001 uA.

### 6.5 What was not run

The three copies ran the eight benches on the schematic only. No copy was
laid out or extracted, and neither draw was run with `signoff run --only
spec` or as a planted fault of the specification. The ac bench gave no row
figure in any copy. Its post printed the bandwidths of ZM1 and ZM2, which
the tables quote, and the peaking, which moved by 0.16 dB or less in either
copy. The bandwidth of ZP and the spread have no figure in any copy. The
mismatch samples ran for the dc and offset benches only, and the bias,
loop, zout, startup and noise benches ran at the nine corners without
samples. The two draws were not run together, and the four caught draws of
the review were not run again. The added prints stand in the copies only,
except the margins of MNB2 and MPB2 at the top of the sweep, which the
project's bias bench now prints as margin_mnb2_top_mv and
margin_mpb2_top_mv. Its run on the unedited wide schematic at the change
that adds them gives 6.4 mV to 40.5 mV and 99.1 mV to 358.9 mV, the
figures of the copies.
No row was added for the margin of MNB2, the quiescent current of ZP
without mismatch or the resistance of the X source, since the specification
names no limit for them.
