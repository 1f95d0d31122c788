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

## 2 Runs

The figures below come from three sign-off runs of
`signoff run signoff/moccii.toml -D variant=wide`, one an attempt.

| attempt | where it ran | spec check |
|---|---|---|
| 1 | the committed project, the run of the wide report (MOCCII, wide variant: predicted beside simulated, section 1) | 93 s |
| 2 | a copy of the project with the choices of 4.1 | 113 s |
| 3 | a copy of the project with the choices of 5.1 | 100 s |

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
search over the choices of today's circuit with every held row kept, is the
next attempt and will be recorded here.
