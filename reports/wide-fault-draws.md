# Fault draws that survived on the wide schematic

## 1 Purpose

Random fault draws were run at the review of commit e510ead on copies of the
wide schematic netlist, with `signoff run --only spec` at the nine corners.
Seven draws were valid and three were caught. This record answers the four
survivors. Each is either shown equivalent under the test conditions of the
specification, or the figure that would catch it is named.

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
which the dc bench of the wide variant now prints at every corner and which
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
