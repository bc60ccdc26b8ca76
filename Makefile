VENV := .venv
PYTHON := $(VENV)/bin/python
CELLS := hvinv_1 hvinv_4 hvbuf_4 hvtap hvtie hvfill_1
SIGNOFF := signoff/andrive.toml

.PHONY: all library extract views test check signoff clean

all: library extract

$(PYTHON): pyproject.toml
	@python=$$(tools/find-python) && echo "Python 3.12 interpreter: $$python" && \
	  tools/timed venv sh -c "$$python -m venv --clear $(VENV) && $(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'"

library: $(PYTHON)
	tools/timed library $(PYTHON) -m andrive.build

extract: library
	tools/timed extract signoff extract $(SIGNOFF)

views: $(PYTHON)
	$(PYTHON) -m andrive.build --commit

check: $(PYTHON)
	tools/timed pytest $(PYTHON) -m pytest -q

signoff:
	tools/timed signoff signoff run $(SIGNOFF)

test: all
	$(MAKE) check
	$(MAKE) signoff

clean:
	rm -rf build
