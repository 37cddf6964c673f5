# utility bias sizer. On a fresh machine: `make` (install + main job) and `make test` (CI gate).
PY      := .venv/bin/python
BS      := .venv/bin/bias-sizer
STAMP   := .venv/.installed
PEX     := .venv-pex/bin/kpex
SPEC    ?= specs/bias_top.yaml
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: all install test unit ci signoff characterise size verify mismatch layout drc lvs rings pex \
        extracted check unmet faults bench release brief-copy clean

# Main job on the default design: characterise, size, verify (full), lay out, sign off, extract,
# re-verify post-layout, print the spec table. The bench steps print their tables and go on when a row
# FAILs ('-'); `check` at the end prints both views and sets the exit status.
all: $(STAMP) $(PEX) characterise size verify layout drc lvs rings mismatch pex extracted check

$(STAMP): pyproject.toml
	python3 -m venv .venv
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

$(PEX):
	bash scripts/install_pex.sh

install: $(STAMP) $(PEX)

# CI: unit tests, then the end-to-end gate (short forms) with the spec and fault tables.
test: install unit ci

unit: $(STAMP)
	$(PY) -m pytest -q -m "not slow"

ci: $(STAMP) $(PEX)
	$(PY) -m bias_sizer.reports.ci

# Long runs: all 45 corners and the 40-run Monte Carlo on the schematic, slow tests (second spec's
# layout, extraction tests), then the extracted short form (a full-corner extracted run would take
# hours: each extracted job costs 10-30x a schematic one).
signoff: install
	$(PY) -m pytest -q -m slow
	$(BS) size --spec $(SPEC)
	-$(BS) verify --spec $(SPEC) --plots docs/plots
	$(BS) layout && $(BS) drc && $(BS) lvs && $(BS) rings && $(BS) pex
	$(BS) mismatch --spec $(SPEC) && cp build/reports/mismatch.md docs/mismatch-report.md
	-$(BS) verify --view extracted --short --spec $(SPEC)
	$(BS) faults --spec $(SPEC)
	$(BS) check --view both --spec $(SPEC)

characterise: $(STAMP)
	$(BS) characterise --spec $(SPEC)
size: $(STAMP)
	$(BS) size --spec $(SPEC)
verify: $(STAMP)
	-$(BS) verify --spec $(SPEC) --plots docs/plots
# Where the Vref spread comes from (device budget, class-split MC) and the area the row would take.
mismatch: $(STAMP)
	$(BS) mismatch --spec $(SPEC)
layout: $(STAMP)
	$(BS) layout
drc: $(STAMP)
	$(BS) drc
lvs: $(STAMP)
	$(BS) lvs
rings: $(STAMP)
	$(BS) rings
pex: $(STAMP) $(PEX)
	$(BS) pex
extracted: $(STAMP)
	-$(BS) verify --view extracted --short --spec $(SPEC)
check: $(STAMP)
	$(BS) check --view both --spec $(SPEC)
faults: $(STAMP)
	$(BS) faults --spec $(SPEC)
# The one list of what is not met (specs/unmet.yaml), held against the figures in build/.
unmet: $(STAMP)
	$(BS) unmet --spec $(SPEC)
# No release or tag while the unmet list holds an open entry: `make release VERSION=0.2.0`.
release: $(STAMP)
	@test -n "$(VERSION)" || { echo "make release: set VERSION"; exit 2; }
	$(BS) unmet --spec $(SPEC) --release
	git tag -a v$(VERSION) -m "utility bias sizer $(VERSION)"
# The brief, copied verbatim (by command, never retyped) for the tests that read it.
brief-copy:
	cp ../shared/refs/brief.md tests/fixtures/brief.md
	cd tests/fixtures && sha256sum brief.md > brief.md.sha256

bench: install
	$(PY) -m bias_sizer.reports.bench

clean:
	rm -rf build
