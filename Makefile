PYTHON_SYSTEM ?= python3
VENV := .venv
PYTHON := $(VENV)/bin/python
CONFIG := signoff/cimeta.toml
STAGE = @date +%s > build/.stage_start
ELAPSED = @echo "stage $(1): $$(( $$(date +%s) - $$(cat build/.stage_start) )) s"

.PHONY: all layouts check test extract characterize signoff publish clean

all: characterize

$(VENV)/installed: pyproject.toml
	$(PYTHON_SYSTEM) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --upgrade pip
	$(PYTHON) -m pip install --quiet -e '.[test]'
	touch $@

build:
	mkdir -p build

layouts: $(VENV)/installed | build
	$(STAGE)
	$(PYTHON) -m cimeta.build
	$(call ELAPSED,layouts)

# Some tests compare the built Liberty with fresh ngspice runs, so pytest follows the characterisation.
test: characterize
	$(STAGE)
	$(PYTHON) -m pytest -q
	$(call ELAPSED,pytest)

extract: layouts
	$(STAGE)
	signoff extract $(CONFIG)
	$(call ELAPSED,extraction)

characterize: extract
	$(STAGE)
	$(PYTHON) -m cimeta.characterize.run
	$(call ELAPSED,characterisation)

# The pending list is printed whatever the verdict, and the verdict decides the exit status.
signoff: characterize
	$(STAGE)
	@signoff run $(CONFIG); status=$$?; \
	echo "stage signoff run: $$(( $$(date +%s) - $$(cat build/.stage_start) )) s"; \
	echo "signoff/pending:"; grep -v -E '^\s*(#|$$)' signoff/pending; \
	exit $$status

check: test signoff

# Committed views take the built ones as they stand, so publish rebuilds nothing. CI never publishes.
# Every committed or built Liberty corner must be built; with neither, the pattern itself is reported missing.
VIEWS = lef/cimeta.lef verilog/cimeta.v \
	$(or $(sort $(wildcard lib/cimeta_*.lib) $(patsubst build/%,%,$(wildcard build/lib/cimeta_*.lib))),lib/cimeta_*.lib)
SOURCES = cells cimeta Makefile pyproject.toml

publish:
	@missing=$$(for view in $(VIEWS); do [ -f "build/$$view" ] || echo "build/$$view"; done); \
	if [ -n "$$missing" ]; then echo "publish: nothing copied, built views missing:" $$missing >&2; exit 1; fi
	@for view in $(VIEWS); do \
	  newer=$$(find $(SOURCES) -type f -newer "build/$$view" ! -path '*/__pycache__/*' ! -name '*.pyc' | sort) || exit 1; \
	  [ -z "$$newer" ] || echo "publish: warning: build/$$view is older than its sources" \
	    "($$(echo "$$newer" | wc -l) newer, first $$(echo "$$newer" | head -1))" >&2; \
	done
	@for view in $(VIEWS); do cp "build/$$view" "$$view" && echo "build/$$view -> $$view"; done

clean:
	rm -rf build
