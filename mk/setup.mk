# Set-up on a fresh machine (flow/setup.sh), read before anything else:
# every make run installs the Debian packages when tclsh is missing (make
# reads the cells' declarations with it). The tools and the project's
# Python venv are set up in mk/kit.mk, once the kit is found.
ifeq ($(shell command -v tclsh),)
$(info setup: tclsh is missing)
ifneq ($(shell flow/setup.sh debian >&2 && echo ok),ok)
$(error setup: the Debian packages could not be installed (flow/setup.sh debian))
endif
endif
