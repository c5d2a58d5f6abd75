# ---------------------------------------------------------------------------
# Makefile   ennfrac runs and tests
# ---------------------------------------------------------------------------
CONFIG  := signoff/ennfrac.toml
PYTHON  ?= python3

.PHONY: all function test pytest signoff clean

# function bench at the typical corner
all: function

function:
	signoff sim $(CONFIG) function --corner tt

# the README's test command, run by CI
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q enfmeas

signoff:
	signoff run $(CONFIG); status=$$?; \
	echo "---- signoff/pending ----"; cat signoff/pending; \
	exit $$status

clean:
	rm -rf build
