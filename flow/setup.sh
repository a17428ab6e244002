#!/usr/bin/env bash
# Set-up on a fresh machine, idempotent; make runs it before anything
# else (mk/setup.mk), .ci/run before make.
#
#   flow/setup.sh debian      install the Debian packages the project uses
#                             (apt-get update once, then apt-get install -y),
#                             only when one is missing
#   flow/setup.sh tools       check the tools that come with the machine:
#                             one clear error for each one missing
#   flow/setup.sh venv DIR    the project's Python venv in DIR: the modules
#                             of python-requirements.txt, installed only
#                             when the venv cannot import them
# Nothing is written into HOME.
set -u
cd "$(dirname "$0")/.."

# tclsh runs every step; make and git drive them (the tests read
# committed files with git); sed and gawk read make's inputs
DEBIAN_PACKAGES="tcl8.6 make git sed gawk"

debian() {
    dpkg -s $DEBIAN_PACKAGES >/dev/null 2>&1 && return 0
    echo "setup: installing Debian packages: $DEBIAN_PACKAGES"
    export DEBIAN_FRONTEND=noninteractive
    apt-get update && apt-get install -y $DEBIAN_PACKAGES || {
        echo "setup: apt-get could not install $DEBIAN_PACKAGES" >&2; return 1; }
    command -v tclsh >/dev/null || ln -s tclsh8.6 /usr/bin/tclsh
}

tools() {
    local bad=0 t
    miss() { echo "setup: $*" >&2; bad=1; }
    local pdk_root=${PDK_ROOT:-/opt/pdk} flow_home=${FLOW_HOME:-/opt/orfs/flow}
    local python=${PYTHON_EXE:-/opt/eda/bin/python3}
    [ -f "$pdk_root/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc" ] ||
        miss "nokit: the IHP SG13G2 kit is not at $pdk_root/ihp-sg13g2 (set PDK_ROOT)"
    for t in magic netgen klayout ngspice openroad sta yosys iverilog vvp tclsh; do
        command -v $t >/dev/null || miss "$t: not found on PATH (it comes with the machine's EDA tools)"
    done
    if command -v ngspice >/dev/null; then
        ngspice -v 2>/dev/null | grep -q 'ngspice-45' || miss "ngspice: not version 45 ($(ngspice -v 2>/dev/null | grep -o 'ngspice-[0-9]*' | head -1))"
    fi
    if command -v yosys >/dev/null; then
        # yosys keeps a history in XDG_STATE_HOME (else in HOME): a scratch one
        local state; state=$(mktemp -d)
        XDG_STATE_HOME=$state yosys -q -p 'help read_slang' >/dev/null 2>&1 || miss "yosys: no read_slang built in"
        rm -rf "$state"
    fi
    "$python" -c 'import klayout.db, docopt' 2>/dev/null ||
        miss "PYTHON_EXE=$python: cannot import klayout.db and docopt (the kit's run_drc.py and run_lvs.py need them)"
    [ -f "$flow_home/Makefile" ] && [ -d "$flow_home/platforms/ihp-sg13g2" ] ||
        miss "OpenROAD-flow-scripts: no Makefile and ihp-sg13g2 platform in FLOW_HOME=$flow_home"
    return $bad
}

venv() {
    local dir=$1 python=${PYTHON_EXE:-/opt/eda/bin/python3}
    # without pip of its own: the machine's (a system site package) serves
    # when a module is missing
    [ -x "$dir/bin/python" ] || "$python" -m venv --system-site-packages --without-pip "$dir" || {
        echo "setup: cannot make a venv in $dir with $python" >&2; return 1; }
    local mods
    mods=$(sed -n 's/^\([A-Za-z0-9_.-]*\)==.*# *import *\(.*\)$/\2/p' python-requirements.txt | tr '\n' ',')
    "$dir/bin/python" -c "import ${mods%,}" 2>/dev/null && return 0
    echo "setup: installing into $dir: $(grep -v '^#' python-requirements.txt | cut -d' ' -f1 | tr '\n' ' ')"
    # pip's cache, its version check and what it runs (rustc) keep out of HOME
    local home; home=$(cd "$dir/.." && pwd)/.home
    PIP_NO_CACHE_DIR=1 PIP_DISABLE_PIP_VERSION_CHECK=1 RUSTUP_HOME=$home/rustup CARGO_HOME=$home/cargo \
        "$dir/bin/python" -m pip install --quiet -r python-requirements.txt || {
        echo "setup: pip could not install python-requirements.txt into $dir" >&2; return 1; }
    "$dir/bin/python" -c "import ${mods%,}"
}

case "${1:-}" in
    debian) debian ;;
    tools) tools ;;
    venv) [ $# -eq 2 ] || { echo "usage: flow/setup.sh venv DIR" >&2; exit 2; }; venv "$2" ;;
    *) echo "usage: flow/setup.sh debian|tools|venv DIR" >&2; exit 2 ;;
esac
