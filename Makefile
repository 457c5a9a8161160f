# tahr_ldo build and checks
SHELL := /bin/bash
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build function test

# build from source, then the function bench at typical
all: function

build: seq layout

function: build
	signoff sim signoff/ldo.toml function --corner tt

# own tests, then sign-off of every configuration
test: build
	tclsh tests/run.tcl $(CONFIGS)

include rtl/seq.mk
include layout/layout.mk

# records outside CI
.PHONY: headroom
headroom:
	signoff sim signoff/ldo.toml headroom --corner ss_cold --schematic

# wake into 10 mA at every corner and both supply ends
.PHONY: wake-loaded
wake-loaded: build
	status=0; \
	for corner in tt ss_cold ss_hot ff_hot; do \
		signoff sim signoff/ldo.toml wake --corner $$corner --at rload=140 --at vdd=1.65,1.95 || status=1; \
	done; \
	exit $$status

# no-load ring-down at every corner
.PHONY: ringdown
ringdown:
	status=0; \
	for corner in tt ss_cold ss_hot ff_hot; do \
		signoff sim signoff/ldo.toml ringdown --corner $$corner --at vdd=1.65,1.95 || status=1; \
	done; \
	exit $$status
