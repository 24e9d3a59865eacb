# ocaromsizer: build the 16x16 views, test, and sign off

PYTHON ?= python3.11
VENV := .venv
BIN := $(VENV)/bin
DESIGN := designs/rom16x16.toml

.PHONY: all views test pytest signoff pending clean

all: views

$(BIN)/ocaromsizer: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

views: $(BIN)/ocaromsizer
	$(BIN)/ocaromsizer build $(DESIGN) --out build

# pytest and signoff run side by side: each fault's simulations run one at a time, and pytest fills the other core
test: views
	$(MAKE) --no-print-directory -j2 --output-sync=target pytest signoff
	$(MAKE) --no-print-directory pending

# Two workers, each test file whole on one of them, so a module's fixtures run once
pytest: $(BIN)/ocaromsizer
	$(BIN)/python -m pytest -q -n 2 --dist loadfile

signoff: views
	PATH="$(CURDIR)/$(BIN):$$PATH" signoff run signoff/rom16x16.toml

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending

clean:
	rm -rf build
