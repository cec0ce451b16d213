# Set-up and the commands of the README. The virtual environment is built on first use and
# again whenever pyproject.toml is newer than it.
PYTHON ?= python3
VENV := .venv
INSTALLED := $(VENV)/.installed
TOOLS := ngspice magic sta yosys signoff
CONFIGS := signoff/sky130hd.toml signoff/sg13g2.toml
KITS := sky130hd sg13g2

.PHONY: report test scale trees lib steps mapping stages signoff median tools

report: $(INSTALLED) tools
	$(VENV)/bin/python -m osric report

test: $(INSTALLED) tools
	$(VENV)/bin/python -m pytest -q

scale: $(INSTALLED)
	$(VENV)/bin/python -m osric bench scale $(if $(NODES),--nodes $(NODES))

# every method at every order on the random trees of tests/cases/random_trees.toml
trees: $(INSTALLED)
	$(VENV)/bin/python -m osric bench trees

# the cells of every kit at its typical corner, into build/lib/KIT/CORNER.lib; one process for all
# kits, so that its workers (one per core) are shared and make -j does not double them
lib: $(INSTALLED) tools
	$(VENV)/bin/python -m osric characterise $(addprefix --kit ,$(KITS))

# every cell's arcs against a run at a ten times smaller step, both kits
steps: $(INSTALLED) tools
	for kit in $(KITS); do $(VENV)/bin/python -m osric bench steps --kit $$kit || exit 1; done

# each kit's library maps a small design in Yosys and links a netlist of every cell in OpenSTA
mapping: $(INSTALLED) tools
	for kit in $(KITS); do $(VENV)/bin/python -m osric bench mapping --kit $$kit || exit 1; done

# every stage of each kit's sample in ngspice and in OpenSTA under every delay calculator, with the
# error histograms and the findings; needs make lib
stages: $(INSTALLED) tools
	$(VENV)/bin/python -m osric report --stages $(addprefix --kit ,$(KITS))

# signoff calls python -m osric, so the environment's bin comes first on its PATH
signoff: $(INSTALLED) tools lib
	for config in $(CONFIGS); do PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config || exit 1; done

# every cell of each written library against the kit's tables, from signoff's reference table; both
# kits run before the target fails, so one log holds every cell's median
median: $(INSTALLED)
	status=0; for kit in $(KITS); do $(VENV)/bin/python -m osric median --kit $$kit || status=1; done; exit $$status

tools:
	@missing=; \
	for tool in $(TOOLS); do command -v $$tool >/dev/null || missing="$$missing $$tool"; done; \
	if [ -n "$$missing" ]; then \
		echo "osric: not on PATH:$$missing (OSRIC needs ngspice 45, Magic 8.3, OpenSTA, Yosys and signoff)" >&2; \
		exit 1; \
	fi; \
	if [ -z "$$PDK_ROOT" ]; then \
		echo "osric: PDK_ROOT is not set (the folder that holds sky130A and ihp-sg13g2)" >&2; \
		exit 1; \
	fi

$(INSTALLED): pyproject.toml
	$(PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11) and "osric: Python 3.11 or newer is needed")'
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e ".[test]"
	touch $@
