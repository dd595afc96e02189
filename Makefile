# Subrix build and checks

TCLSH ?= tclsh
SIGNOFF ?= signoff
VENV_PYTHON ?= build/venv/bin/python
export PDK_ROOT ?= /opt/pdk

# Cap on the processes of each flow, empty for nproc
#
# The flows read it as SUBRIX_JOBS, which signoff passes on to the flows
# it runs because it keeps the environment.
JOBS ?=
export SUBRIX_JOBS = $(JOBS)

.PHONY: models results check setup unit fit pending left-out signoff bench clean

# Corners of make models and make left-out
CORNERS ?= typ bcs wcs

# Characterise the configured library at every corner, side by side, and
# split its Ctot into area and perimeter terms
models: setup
	bin/corners flows/extract.tcl $(CORNERS)

# Write the results page from the reports of the configured corners
#
# Run it on a clean checkout after make models, and commit the page after
# the code that it describes. It refuses reports of a dirty tree, reports
# of different commits and a corner without its reports.
results:
	$(TCLSH) bin/results build/report doc/results.md $(CORNERS)

# Run every test and end with the sign-off
check: setup unit fit pending left-out signoff

# Check the tools, install Tcl and tcllib where missing and set up build/venv
setup:
	@sh tests/tools.sh

# Run the unit tests
unit:
	$(TCLSH) tests/all.tcl

# Compare the Tcl regressions with the independent Python fit
fit: setup
	$(VENV_PYTHON) tests/independent_fit.py tests/cases/independent_fit/npn13g2_nx10_typ.csv

# Print the pending list and refuse accuracy rows on it
pending:
	$(TCLSH) tests/pending_check.tcl signoff/pending

# Re-measure the models left out of the library, gating nothing
left-out:
	-bin/corners flows/left_out.tcl $(CORNERS)

# Run the sign-off, whole
signoff:
	$(SIGNOFF) run signoff/subrix.toml

# Time the extraction in a fresh build folder, gating nothing
BENCH_NX ?= 1 10
bench: setup
	rm -rf build/bench
	bin/subrix flows/bench.tcl $(BENCH_NX)

clean:
	rm -rf build
