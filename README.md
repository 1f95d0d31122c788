macro-conveyor
==============

1 Purpose
---------

macro-conveyor sizes SKY130 analog blocks from a written specification,
using gm/ID tables of its own and each block's design equations, and proves
every sizing in ngspice, in layout and after extraction. The first block is
the multiple-output second-generation current conveyor (MOCCII), built in two
variants, paper and wide.

2 Set-up
--------

Every Python step runs in a virtual environment under build/venv, made by
`make` itself. Any target that runs Python makes the environment first when
build/venv is missing or older than requirements.txt. It is made with
`python3 -m venv` from the first python3 on PATH, or from BASE_PYTHON when
that is given, and requirements.txt is then installed into it from PyPI. No
package is installed outside build/venv, so a system Python that is
externally managed serves as well. On Debian the module venv comes with the
package python3-venv, which .ci/run installs when it is missing.

The table below names the make variables of the environment.

| variable | default | meaning |
|---|---|---|
| BASE_PYTHON | python3 | the interpreter that makes the environment |
| VENV | build/venv | the environment's folder |
| PYTHON | $(VENV)/bin/python | the interpreter of every Python step |

The sign-off configuration runs its bench scripts with build/venv/bin/python
too, so `make check` or `make venv` comes before a first `signoff run`.

3 Commands
----------

Two commands set up and run everything on a fresh machine.

| command | does |
|---|---|
| `make` | the main job: gm/ID tables, sizing and predictions, schematics, netlists and layouts of both variants, the check of the extracted wiring, the own layout check, the own check of wire resistance, sign-off of both variants, and the report of predicted beside schematic and extracted figures |
| `make check` | the tests; it builds the gm/ID tables first when build/gmid holds none |

The commands below are parts of the main job, run alone while working.

| command | does |
|---|---|
| `make tables` | builds the gm/ID tables of both devices at every process and temperature pair into build/gmid, and writes reports/gmid.md |
| `make size` | sizes every device and CCOMP of both variants from the tables and the [choices] of sizing/moccii-VARIANT.toml, rewrites those files, and predicts the DC figures, margin, bandwidth and peaking at all nine corners into build/VARIANT/predicted.csv |
| `make predict` | predicts the same figures for the committed sizing files without rewriting them, and prints the wide variant's budget figures of the architecture at every corner and Y |
| `make search SETS=N` | evaluates the wide variant's prediction at its committed choices and at N sets drawn inside the bounds of its [search] table, writes every set with its figures into build/wide/search.csv, and rewrites the sizing file only with a set that keeps every row the committed choices hold and ranks above them, first by fewer open rows without a figure, then by the smallest normalised margin of the others |
| `make candidates SETS=N` | runs the same search on each candidate of the bandwidth study in sizing/candidates, drawing the sets on the candidate's choices and bounds and ranking the candidate's own choices as set N+1, while the rows held by the committed wide sizing stay hard constraints, and writes build/wide/search-moccii-wide-CANDIDATE.csv with each set's CCOMP; no sizing file is rewritten, and a candidate that no set can keep fails the target after every candidate has run |
| `make report` | runs the benches of each variant on its schematic with `signoff sim ... --schematic` and the ac bench at tt_1v80_27C with Rx at 50 kOhm and 200 kOhm, then writes reports/moccii-VARIANT.md, the predictions beside the schematic figures and the extracted figures of the last sign-off, with the extracted capacitance of X and G and the response over Rx |
| `make tables-cut` | writes the slices of the built tables that the tests read into tests/cases/gmid |
| `make venv` | makes the Python environment under build/venv, when it is missing or older than requirements.txt |
| `make cells` | rebuilds the xschem schematics, the netlists, the layouts of both variants, the top cell moccii with its two central cells, and their extractions, from the committed sizing files, and nothing else |
| `make check-layout` | checks dummies, common-centroid order and guard rings of both variants, in the central cells and in the top cell |
| `make extracted` | extracts each top cell with C only through `signoff extract` and merges its parallel fingers into build/VARIANT/extracted/moccii.spice, the netlist that sign-off simulates; `make cells` runs it |
| `make wiring` | writes sizing/moccii-wide.wiring.toml, every capacitor between two circuit nodes of the extracted wide top cell, which `make size` sizes CCOMP with; after a change of the layout, run `make wiring size cells` until CCOMP's side holds |
| `make wiring-check` | fails where sizing/moccii-wide.wiring.toml differs from the extraction that `make cells` left, or where there is none; CI runs it |
| `make rc-check` | extracts the paper top cell twice with `signoff extract`, with C only and with R and C, runs the dc and ac benches at tt_1v80_27C on both and fails where wire resistance moves a figure past its tolerance, other than the misses listed in signoff/rc-check.misses; it stands in for the benches on the R and C extraction (signoff/pending) |
| `make study-mismatch` | runs the mirror mismatch study of the design review table |
| `.ci/run` | installs what CI uses, runs `make check`, prints signoff/pending, builds the cells, checks the wiring and the wire resistance, and signs off both variants |

The package installs the command `macro-conveyor` into the environment with
`build/venv/bin/python -m pip install -e .`. Without installing,
`PYTHONPATH=src build/venv/bin/python -m macro_conveyor` is the same command.

4 Tools the project needs
-------------------------

The flow uses the tools below, which are not installed by this project.

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction, specification runs and planted faults |
| Python 3.11 or newer, with venv | the interpreter that makes build/venv |
| xschem 3.4 | netlisting the MOCCII schematic, in batch mode |
| Magic 8.3 | the kit's device generators, in batch mode |
| KLayout 0.30 | placement, wiring and the own layout check, through klayout.db |
| ngspice 45 | simulation |
| netgen | LVS, run by signoff |
| sky130A under PDK_ROOT | the process kit |

Sign-off is `signoff run signoff/moccii.toml -D variant=paper` and the same
with `variant=wide`. Only a last line SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending.

The benches of sign-off simulate build/VARIANT/extracted/moccii.spice, which
`make extracted` (part of `make cells`) writes from Magic's capacitance
extraction of the top cell with its parallel fingers merged. Wire
resistance is left out of those runs, since signoff's ngspice set-up cannot
simulate the extraction of R and C in CI's time. `make rc-check` stands in
for it, as the row brief:extraction:moccii of signoff/pending says.

5 Layout
--------

| path | holds |
|---|---|
| src/macro_conveyor/ | the package: kit, specification, ngspice runs, gm/ID tables, blocks with their sizing, predictions and search over the choices, netlist writer, layout generator and own layout check |
| sizing/ | committed sizing files, one a variant, written by `make size` from their [choices], and the wide variant's extracted wiring, written by `make wiring` |
| sizing/candidates/ | choices and search bounds of each candidate of the bandwidth study, written by hand and only predicted |
| cells/VARIANT/ | committed netlists, written from the sizing: the central cells by the flow, moccii.spice by xschem |
| xschem/VARIANT/ | committed xschem schematics of the MOCCII and its central cells, with their symbols, written from the sizing |
| signoff/ | sign-off configuration, the locked specification and the open items |
| benches/ | ngspice decks |
| doc/ | the design review table |
| reports/ | short reports with their plots: the gm/ID report written by `make tables`, predicted beside simulated figures written by `make report`, the recorded attempts on the paper variant, those on the wide variant's output bandwidth, and the answers to the fault draws that survived on the wide schematic |
| tests/ | pytest tests, own cases in tests/cases and planted faults in tests/faults |
| build/ | everything generated and not committed, GDS included |
