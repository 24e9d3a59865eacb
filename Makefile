# ocaromsizer: build the 16x16 views, test, and sign off

PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
DESIGN := designs/rom16x16.toml
NICE ?=

.PHONY: all views test pytest signoff signoff-built pending clean

all: views

$(BIN)/ocaromsizer: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

views: $(BIN)/ocaromsizer
	$(BIN)/ocaromsizer build $(DESIGN) --out build

# pytest runs beside signoff at the lowest priority, so that it takes the core that signoff leaves idle
# while each fault's simulations run one at a time
test: views
	$(MAKE) --no-print-directory -j2 --output-sync=target pytest signoff-built NICE="nice -n 19"
	$(MAKE) --no-print-directory pending

# Two workers, each test file whole on one of them, so a module's fixtures run once
pytest: $(BIN)/ocaromsizer
	$(NICE) $(BIN)/python -m pytest -q -n 2 --dist loadfile

signoff: views signoff-built

# Sign off the views already in build/, without writing them again under a running pytest
signoff-built:
	PATH="$(CURDIR)/$(BIN):$$PATH" signoff run signoff/rom16x16.toml

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

clean:
	rm -rf build
