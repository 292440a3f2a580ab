# shasize: tables, sizing, netlists and layout (make), tests and sign-off (make test)

export PDK := ihp-sg13g2
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
JOBS ?= 2
TCLSH ?= tclsh

.PHONY: all tables size layout test unit op check signoff clean

all: layout reports/noise.md

tables: build/tables/done

build/tables/done: lib/shasize/tables.tcl lib/shasize/ngspice.tcl
	$(TCLSH) bin/shasize tables -out build/tables -jobs $(JOBS)
	touch $@

GENERATED := design/channel.tcl cells/stage1.spice cells/stage2.spice cells/bias.spice cells/channel.spice \
	reports/stage1_sizing.md reports/stage2_sizing.md benches/stage1.sp benches/startup1.sp \
	benches/ac.sp benches/noise.sp benches/op.sp benches/psrr.sp benches/cmrr.sp benches/thd.sp benches/tone.sp \
	benches/dc.sp benches/cmfb.sp benches/startup.sp benches/prloop.sp benches/rstloop.sp

size: $(GENERATED)

$(GENERATED) &: spec/channel.spec build/tables/done $(wildcard lib/shasize/*.tcl)
	$(TCLSH) bin/shasize size spec/channel.spec -tables build/tables

reports/noise.md: $(GENERATED)
	$(TCLSH) bin/shasize noise -design design/channel.tcl -bench benches/noise.sp -report $@

layout: build/gds/stage1.gds build/gds/bias.gds

build/gds/stage1.gds: design/channel.tcl layout/stage.py layout/caps.py layout/devices.py layout/floorplan.py
	mkdir -p build/gds
	klayout -zz -r layout/stage.py -rd design=design/channel.tcl -rd out=$@

build/gds/bias.gds: design/channel.tcl layout/bias.py layout/caps.py layout/devices.py layout/floorplan.py
	mkdir -p build/gds
	klayout -zz -r layout/bias.py -rd design=design/channel.tcl -rd out=$@

# every group runs and prints its minutes, and any failure fails the target
test:
	@status=0; \
	bash .ci/timed unit $(MAKE) --no-print-directory unit || status=1; \
	bash .ci/timed op $(MAKE) --no-print-directory op || status=1; \
	bash .ci/timed check $(MAKE) --no-print-directory check || status=1; \
	bash .ci/timed signoff $(MAKE) --no-print-directory signoff || status=1; \
	exit $$status

unit: size
	$(TCLSH) tests/all.tcl

op: size
	$(TCLSH) bin/shasize op -design design/channel.tcl -corners tt,ss,ff,fast_hot_lo,fast_hot_hi,slow_cold

# every prediction of the sized blocks against ngspice at the sign-off corners
check: size
	$(TCLSH) bin/shasize check -design design/channel.tcl -corners tt,ss,ff -report reports/predictions.md -jobs $(JOBS)

signoff: size layout
	signoff run signoff/channel.toml

clean:
	rm -rf build
