# utility bias sizer: the two commands for a fresh machine are `make` and `make test`.
PY      := .venv/bin/python
BS      := .venv/bin/bias-sizer
STAMP   := .venv/.installed
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR ?= /tmp

.PHONY: all install test characterise check bench clean

all: $(STAMP) characterise check

$(STAMP): pyproject.toml
	python3 -m venv .venv
	$(PY) -m pip install -q --upgrade pip
	$(PY) -m pip install -q -e '.[test]'
	touch $@

install: $(STAMP)

characterise: $(STAMP)
	$(BS) characterise

check: $(STAMP)
	$(BS) check

test: $(STAMP)
	$(PY) -m pytest -q

bench: $(STAMP)
	$(PY) -m bias_sizer.reports.bench

clean:
	rm -rf build
