#!/bin/sh
# Tool check and set-up
set -eu

# Install Tcl and tcllib from Debian when missing
need_install=0
command -v tclsh >/dev/null 2>&1 || need_install=1
if [ $need_install -eq 0 ]; then
    echo 'package require math::linearalgebra; package require sha256; package require csv; package require cmdline; package require math::optimize; package require math::complexnumbers; package require tcltest' \
        | tclsh >/dev/null 2>&1 || need_install=1
fi
if [ $need_install -eq 1 ]; then
    echo "setup: installing tcl and tcllib with apt-get"
    if [ "$(id -u)" -eq 0 ]; then
        apt-get update -q && apt-get install -y -q tcl tcllib
    else
        sudo apt-get update -q && sudo apt-get install -y -q tcl tcllib
    fi
fi

# Install tcllib's compiled accelerators when missing
#
# Without them SHA-256 runs in pure Tcl at about 350 kB/s, and every trial
# deck of a model hashes its card and its inputs.
if ! echo 'package require sha256; exit [expr {!$::sha2::accel(critcl)}]' | tclsh >/dev/null 2>&1; then
    echo "setup: installing tcllib-critcl with apt-get"
    if [ "$(id -u)" -eq 0 ]; then
        apt-get update -q && apt-get install -y -q tcllib-critcl
    else
        sudo apt-get update -q && sudo apt-get install -y -q tcllib-critcl
    fi
fi

# Install the Debian venv package when python3 lacks it
#
# Debian's python3 has no ensurepip without python3-venv, so python3 -m venv
# fails there even though the venv module imports.
if ! python3 -c 'import ensurepip, venv' >/dev/null 2>&1; then
    echo "setup: installing python3-venv with apt-get"
    if [ "$(id -u)" -eq 0 ]; then
        apt-get update -q && apt-get install -y -q python3-venv
    else
        sudo apt-get update -q && sudo apt-get install -y -q python3-venv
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
for tool in ngspice klayout signoff xargs nproc patch sha256sum; do
    command -v "$tool" >/dev/null 2>&1 || missing="$missing $tool"
done
if [ -n "$missing" ]; then
    echo "setup: missing tools:$missing" >&2
    exit 1
fi
if [ ! -f "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib" ]; then
    echo "setup: the ihp-sg13g2 kit is not installed under ${PDK_ROOT:-/opt/pdk}" >&2
    exit 1
fi
echo "setup: tclsh, tcllib with its accelerators, ngspice, klayout, signoff, sha256sum, the fit's build/venv and the ihp-sg13g2 kit are present"
