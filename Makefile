# shasize: tables, sizing, netlists and layout (make), tests and sign-off (make test)

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
JOBS ?= 2
TCLSH ?= tclsh
CORNERS := tt ss ff sf fs
TABLES := $(foreach corner,$(CORNERS),build/tables/$(corner)/sg13_lv_nmos.tsv build/tables/$(corner)/sg13_lv_pmos.tsv)

.PHONY: all tables size layout test unit op signoff clean

all: layout

tables: build/tables/done

build/tables/done: lib/shasize/tables.tcl lib/shasize/ngspice.tcl
	$(TCLSH) bin/shasize tables -out build/tables -jobs $(JOBS)
	touch $@

size: design/channel.tcl

design/channel.tcl cells/stage1.spice cells/bias.spice &: spec/channel.spec build/tables/done $(wildcard lib/shasize/*.tcl)
	$(TCLSH) bin/shasize size spec/channel.spec -tables build/tables

layout: build/gds/stage1.gds build/gds/bias.gds

build/gds/stage1.gds: design/channel.tcl layout/stage.py layout/caps.py layout/devices.py
	mkdir -p build/gds
	klayout -zz -r layout/stage.py -rd design=design/channel.tcl -rd out=$@

build/gds/bias.gds: design/channel.tcl layout/bias.py layout/devices.py
	mkdir -p build/gds
	klayout -zz -r layout/bias.py -rd design=design/channel.tcl -rd out=$@

test:
	bash .ci/timed unit $(MAKE) --no-print-directory unit
	bash .ci/timed op $(MAKE) --no-print-directory op
	bash .ci/timed signoff $(MAKE) --no-print-directory signoff

unit:
	$(TCLSH) tests/all.tcl

op: size
	$(TCLSH) bin/shasize op -design design/channel.tcl -corners tt,ss,ff,fast_hot_lo,fast_hot_hi,slow_cold

signoff: layout
	signoff run signoff/channel.toml

clean:
	rm -rf build
