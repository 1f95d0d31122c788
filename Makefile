# ---------------------------------------------------------------------------
# Makefile  main job, cells and tests of macro-conveyor
# ---------------------------------------------------------------------------

BASE_PYTHON ?= python3
VENV        ?= build/venv
PYTHON      := $(VENV)/bin/python
READY       := $(VENV)/ready
MACRO       := PYTHONPATH=src $(PYTHON) -m macro_conveyor
VARIANTS    := paper wide
TABLES      := build/gmid/build.json
SETS        ?= 500
CANDIDATES  := miller nulling complementary

.PHONY: all venv size predict search candidates report cells schematic layout extracted wiring wiring-check rc-check check-layout signoff tables tables-cut check study-mismatch clean

# Main job
all: size cells wiring-check check-layout rc-check signoff report

# Python environment of every step, made again when requirements.txt is newer
venv: $(READY)

$(READY): requirements.txt
	rm -rf $(VENV)
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
	touch $@

# Schematic netlists, layouts and extracted top cells of both variants
cells: schematic layout extracted

schematic: $(READY)
	for variant in $(VARIANTS); do $(MACRO) schematic moccii --variant $$variant || exit 1; done

layout: $(READY)
	for variant in $(VARIANTS); do $(MACRO) layout moccii --variant $$variant || exit 1; done

# Magic's capacitance extraction of each top cell, its parallel fingers merged,
# which the benches of sign-off simulate. A layout that does not match its
# schematic leaves no netlist, so that sign-off fails on it, and the build
# goes on, so that a planted layout fault reaches sign-off's LVS.
extracted: layout
	for variant in $(VARIANTS); do \
		mkdir -p build/$$variant/extracted; \
		rm -f build/$$variant/extracted/moccii.spice; \
		if signoff extract signoff/moccii.toml moccii -D variant=$$variant -D extracted=; then \
			$(MACRO) merge-fingers moccii --variant $$variant || exit 1; \
		else \
			echo "the top cell of $$variant was not extracted, so sign-off has no netlist to simulate"; \
		fi; \
	done

# Own check standing in for the benches on the R and C extraction, on the paper
# variant alone: one dc sweep of the wide variant's R and C extraction ran
# over 9 minutes in 3.6 GB (signoff/pending)
RC_VARIANTS ?= paper

rc-check: layout
	for variant in $(RC_VARIANTS); do \
		mkdir -p build/$$variant/extracted; \
		for parasitics in c rc; do \
			signoff extract signoff/moccii.toml moccii -D variant=$$variant -D parasitics=$$parasitics -D extracted= || exit 1; \
			cp build/extracted/moccii.spice build/$$variant/extracted/moccii-$$parasitics.spice; \
		done; \
		$(MACRO) rc-check moccii --variant $$variant || exit 1; \
	done

# Extracted wiring of the wide top cell, which make size sizes CCOMP with. The
# check reads the extraction that make cells left, and fails where the
# committed file no longer matches the built layout or where none was built.
wiring: extracted
	$(MACRO) wiring moccii --variant wide

wiring-check: $(READY)
	$(MACRO) wiring moccii --variant wide --check

check-layout: layout
	for variant in $(VARIANTS); do $(MACRO) check-layout moccii --variant $$variant || exit 1; done

# Sign-off of both variants; only a last line SIGNOFF PASS is signed off
signoff: cells
	for variant in $(VARIANTS); do signoff run signoff/moccii.toml -D variant=$$variant || exit 1; done

# gm/ID tables of both devices at every corner, with reports/gmid.md
tables: $(READY)
	$(MACRO) tables

# The same tables without the report, for the steps that read them
$(TABLES): | $(READY)
	$(MACRO) tables --no-report

# Sizing files and DC predictions of both variants
size: $(READY) $(TABLES)
	for variant in $(VARIANTS); do $(MACRO) size moccii --variant $$variant || exit 1; done

predict: $(READY) $(TABLES)
	for variant in $(VARIANTS); do $(MACRO) predict moccii --variant $$variant || exit 1; done

# Search over the wide variant's choices inside the bounds of its [search] table
search: $(READY) $(TABLES)
	$(MACRO) size moccii --variant wide --search $(SETS)

# Searches over the candidates of the bandwidth study, each on its own file.
# A candidate that no set can keep fails, and the next still runs so that every table is written.
candidates: $(READY) $(TABLES)
	status=0; \
	for candidate in $(CANDIDATES); do \
		$(MACRO) size moccii --variant wide --search $(SETS) --candidate sizing/candidates/moccii-wide-$$candidate.toml || status=1; \
	done; \
	exit $$status

# Slices of the built tables that the tests read
tables-cut: $(READY)
	$(MACRO) tables --cut tests/cases/gmid

# Schematic figures of each variant and the typical response over Rx, then predicted beside
# schematic and extracted figures. A row that misses or a run that fails exits signoff sim
# with 1 and still leaves values for the report, so only a higher exit stops the loop.
report: $(READY)
	for variant in $(VARIANTS); do \
		signoff sim signoff/moccii.toml dc offset startup ac zout noise loop --schematic -D variant=$$variant; \
		test $$? -le 1 || exit 1; \
		signoff sim signoff/moccii.toml ac --corner tt_1v80_27C --at rx=50k,200k -D variant=$$variant; \
		test $$? -le 1 || exit 1; \
	done
	for variant in $(VARIANTS); do $(MACRO) report moccii --variant $$variant || exit 1; done

# Tests; the sizing tests read the full tables
check: $(READY) $(TABLES)
	PYTHONPATH=src $(PYTHON) -m pytest -q

# Mirror mismatch study of the second design review, case 1
study-mismatch:
	mkdir -p build/runs/mirror_mismatch
	sed 's|$$PDK_ROOT|$(PDK_ROOT)|' benches/study/mirror_mismatch.sp > build/runs/mirror_mismatch/deck.sp
	cd build/runs/mirror_mismatch && ngspice -b deck.sp > run.log 2>&1
	! grep -i error build/runs/mirror_mismatch/run.log
	grep ' = ' build/runs/mirror_mismatch/run.log

clean:
	rm -rf build
