#!/bin/sh
# Tool check and set-up
set -eu

# Refuse an unset or empty kit root
#
# make sets PDK_ROOT to /opt/pdk only when it is unset, so an empty value
# reaches the flow, which then finds no kit.
if [ -z "${PDK_ROOT+set}" ]; then
    echo "setup: PDK_ROOT is not set. make sets it to /opt/pdk, but bin/subrix run on its own needs it exported, such as export PDK_ROOT=/opt/pdk" >&2
    exit 1
fi
if [ -z "$PDK_ROOT" ]; then
    echo "setup: PDK_ROOT is set but empty. Set it to the folder that holds ihp-sg13g2, such as PDK_ROOT=/opt/pdk, or unset it to take make's /opt/pdk" >&2
    exit 1
fi

# Install Debian packages as root or through sudo
#
# A failed install is reported and left to the check that follows it, which
# stops the set-up with a line that names what is still missing.
apt_install() {
    echo "setup: running apt-get install $*"
    if [ "$(id -u)" -eq 0 ]; then
        apt-get update -q && apt-get install -y -q "$@"
    else
        sudo apt-get update -q && sudo apt-get install -y -q "$@"
    fi || echo "setup: apt-get install $* failed" >&2
}

# Tell whether tclsh loads every tcllib package of the flows
tcl_ready() {
    command -v tclsh >/dev/null 2>&1 || return 1
    echo 'package require math::linearalgebra; package require sha256; package require csv; package require cmdline; package require math::optimize; package require math::complexnumbers; package require tcltest' \
        | tclsh >/dev/null 2>&1
}

# Install Tcl and tcllib from Debian when missing
if ! tcl_ready; then
    apt_install tcl tcllib
    if ! command -v tclsh >/dev/null 2>&1; then
        echo "setup: tclsh is still not on PATH after the install of tcl and tcllib, so no flow can run" >&2
        exit 1
    fi
    if ! tcl_ready; then
        echo "setup: $(command -v tclsh) still cannot load tcllib after the install of tcl and tcllib, so no flow can run" >&2
        exit 1
    fi
fi

# Install tcllib's compiled accelerators when missing
#
# Without them SHA-256 runs in pure Tcl at about 350 kB/s, and every trial
# deck of a model hashes its card and its inputs.
critcl_check='package require sha256; exit [expr {!$::sha2::accel(critcl)}]'
if ! echo "$critcl_check" | tclsh >/dev/null 2>&1; then
    apt_install tcllib-critcl
    if ! echo "$critcl_check" | tclsh >/dev/null 2>&1; then
        echo "setup: tcllib's compiled SHA-256 is still missing after the install of tcllib-critcl" >&2
        exit 1
    fi
fi

# Install the Debian venv package when python3 lacks it
#
# Debian's python3 has no ensurepip without python3-venv, so python3 -m venv
# fails there even though the venv module imports.
if ! python3 -c 'import ensurepip, venv' >/dev/null 2>&1; then
    apt_install python3-venv
    if ! python3 -c 'import ensurepip, venv' >/dev/null 2>&1; then
        echo "setup: python3 still cannot import ensurepip and venv after the install of python3-venv" >&2
        exit 1
    fi
fi

# Create the independent fit's virtual environment
#
# The pinned packages are installed again only when the requirements file
# differs from the copy kept beside the environment.
if [ ! -x build/venv/bin/python ]; then
    echo "setup: creating build/venv with $(python3 --version 2>&1)"
    python3 -m venv build/venv
fi
if ! cmp -s tests/python-requirements.txt build/venv/installed-requirements.txt; then
    echo "setup: installing tests/python-requirements.txt into build/venv"
    build/venv/bin/python -m pip install -q --disable-pip-version-check --no-input \
        -r tests/python-requirements.txt
    cp tests/python-requirements.txt build/venv/installed-requirements.txt
fi

# Check the tools that cannot be installed from here
missing=""
for tool in ngspice signoff xargs nproc patch sha256sum; do
    command -v "$tool" >/dev/null 2>&1 || missing="$missing $tool"
done
if [ -n "$missing" ]; then
    echo "setup: missing tools:$missing" >&2
    exit 1
fi
if [ ! -f "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib" ]; then
    echo "setup: the ihp-sg13g2 kit is not installed under $PDK_ROOT" >&2
    exit 1
fi

# Report KLayout, which only the unit tests use
#
# The flows never call it, so its absence stops nothing here. The unit test
# file tests/geometry.test draws the kit's PCell with klayout -b and fails
# without it, so make check needs it.
if command -v klayout >/dev/null 2>&1; then
    echo "setup: klayout is present for the unit tests"
else
    echo "setup: klayout is not on PATH. make models runs without it, but the unit tests of make check fail in tests/geometry.test, which draws the kit's PCell with it"
fi

echo "setup: tclsh, tcllib with its accelerators, ngspice, signoff, sha256sum, the fit's build/venv and the ihp-sg13g2 kit are present"
