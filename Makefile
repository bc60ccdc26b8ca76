VENV := .venv
PYTHON := $(VENV)/bin/python
INSTALLED := $(VENV)/installed
SIGNOFF := signoff/andrive.toml

.PHONY: all library extract characterise views test check signoff clean

all: library extract characterise

# a stamp, since the venv's python is a link to an interpreter older than any source
$(INSTALLED): pyproject.toml
	@python=$$(tools/find-python) && echo "Python 3.12 interpreter: $$python" && \
	  tools/timed venv sh -c "$$python -m venv --clear $(VENV) && $(PYTHON) -m pip install -q --disable-pip-version-check -e '.[test]'"
	touch $(INSTALLED)

library: $(INSTALLED)
	tools/timed library $(PYTHON) -m andrive.build

extract: library
	tools/timed extract signoff extract $(SIGNOFF)

characterise: extract
	tools/timed characterisation $(PYTHON) -m andrive.char

views: $(INSTALLED)
	$(PYTHON) -m andrive.build --commit
	signoff extract $(SIGNOFF)
	$(PYTHON) -m andrive.char --commit

check: $(INSTALLED)
	tools/timed pytest $(PYTHON) -m pytest -q

signoff:
	tools/timed signoff signoff run $(SIGNOFF)

test: all
	$(MAKE) check
	$(MAKE) signoff

clean:
	rm -rf build
