# Subrix build and checks

TCLSH ?= tclsh
SIGNOFF ?= signoff
export PDK_ROOT ?= /opt/pdk

.PHONY: models check setup unit pending left-out signoff clean

# Characterise the configured library at the typical corner
models: setup
	bin/subrix flows/extract.tcl

# Run every test and end with the sign-off
check: setup unit pending left-out signoff

# Check the tools and install Tcl and tcllib where missing
setup:
	@sh tests/tools.sh

# Run the unit tests
unit:
	$(TCLSH) tests/all.tcl

# Print the pending list and refuse accuracy rows on it
pending:
	$(TCLSH) tests/pending_check.tcl signoff/pending

# Re-measure the models left out of the library, gating nothing
left-out:
	-bin/subrix flows/left_out.tcl

# Run the sign-off, whole
signoff:
	$(SIGNOFF) run signoff/subrix.toml

clean:
	rm -rf build
