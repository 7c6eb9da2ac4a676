# lofty-pulse build: netlists, layouts, own checks and sign-off

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2)
endif
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# xschem wants a writable ~/.xschem, so it gets a home of its own under build/
XSCHEM_HOME := $(CURDIR)/build/xschem-home

DRAWN := lfc_integrator lfc_comparator lfc_clockgen lfc_control
SCHEMATICS := lfc_integrator lfc_comparator lfc_clockgen lfc_control lfc_converter

NETLISTS := $(SCHEMATICS:%=build/netlist/%.spice)
GDS := $(DRAWN:%=build/gds/%.gds)

JOBS ?= $(shell nproc)
TABLE_CORNERS := tt_m40 tt_27 tt_125 ss_m40 ss_27 ss_125 ff_m40 ff_27 ff_125
TABLES := $(TABLE_CORNERS:%=build/tables/%.tsv)
RECIPES := lfc
comma := ,

.PHONY: all test unit tables size resize check-regen netlist layout check-spec check-guard signoff \
	pending study-switch study-cost study-latch study-supply study-gap study-converter compare clean

all: check-regen netlist layout check-spec check-guard signoff compare

test: unit
	$(MAKE) all

unit: layout tables
	tclsh tests/all.tcl

tables: $(TABLES) build/tables/matching.tsv

# The kit's label (its version and a checksum of the model files) is written to the stamp
# at every make run, but the file is replaced only when the label changes. Its time then
# follows the kit's content, even when a kit update keeps the files' old times.
KIT_STAMP ?= build/tables/kit.label
KIT_LABEL := $(shell tclsh bin/lofty-pulse kit 2>&1)
ifneq ($(.SHELLSTATUS),0)
$(error $(KIT_LABEL))
endif
ifneq ($(KIT_LABEL),$(shell cat $(KIT_STAMP) 2>/dev/null))
$(shell mkdir -p $(dir $(KIT_STAMP)))
$(file >$(KIT_STAMP),$(KIT_LABEL))
endif

$(TABLES) &: tool/tables.tcl tool/templates/tables.sp $(KIT_STAMP)
	tclsh bin/lofty-pulse tables -jobs $(JOBS)

build/tables/matching.tsv: tool/matching.tcl $(KIT_STAMP)
	tclsh bin/lofty-pulse matching -jobs $(JOBS)

# Fresh sizes, predictions and schematics under build/regen, which must equal the committed ones
size: tables
	@rm -rf build/regen
	@for recipe in $(RECIPES); do \
		tclsh bin/lofty-pulse size $$recipe -out build/regen/design || exit 1; \
		tclsh bin/lofty-pulse schematics $$recipe -sizes build/regen/design/$$recipe.sizes.tcl \
			-out build/regen/xschem || exit 1; \
	done

check-regen: size
	@status=0; files=$$(cd build/regen && find design xschem -type f | sort); \
	[ -n "$$files" ] || { echo "check-regen: build/regen holds no file"; exit 1; }; \
	for file in $$files; do \
		cmp -s build/regen/$$file $$file || { echo "check-regen: $$file differs from a fresh run"; \
			diff -u $$file build/regen/$$file | head -20; status=1; }; \
	done; \
	[ $$status -eq 0 ] && echo "check-regen: committed sizes, predictions and schematics equal a fresh run"; \
	exit $$status

# Writes the fresh sizes and schematics into the committed files
resize: size
	cp build/regen/design/* design/
	cp build/regen/xschem/* xschem/

netlist: $(NETLISTS)

layout: $(GDS)

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	cd $(@D) && HOME=$(XSCHEM_HOME) XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --tcl 'set top_is_subckt 1' \
		--rcfile $(XSCHEMRC) -o . $(CURDIR)/$< > xschem.log 2>&1
	@grep -q '^\.subckt $*' $@ || { echo "netlist: no .subckt $* in $@"; exit 1; }

build/gds/%.gds: layout/%.tcl layout/common.tcl tool/sizes.tcl design/lfc.sizes.tcl
	@mkdir -p build/gds build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "layout: Magic wrote no $@ (see build/layout/$*.log)"; exit 1; }
	$(GDS_AFTER_MAGIC)

build/gds/lfc_comparator.gds: build/netlist/lfc_comparator.spice

# Magic leaves EXTBlock (111/0) off its rppd bodies, and without it no reader of the GDS finds the resistors
build/gds/lfc_clockgen.gds: layout/extblock.py
build/gds/lfc_clockgen.gds: GDS_AFTER_MAGIC = $(PYTHON_EXE) layout/extblock.py $@ || { rm -f $@; exit 1; }

# The converter's netlist holds its cells' subcircuits as well
build/netlist/lfc_converter.spice: $(wildcard xschem/*.sym) $(filter-out xschem/lfc_converter.sch,$(wildcard xschem/*.sch))

check-spec:
	tclsh tool/check_spec.tcl spec/lfc.tcl signoff/lfc.limits.toml signoff/lfc_full.limits.toml
	tclsh tool/check_spec.tcl spec/bias.tcl signoff/bias.limits.toml

check-guard: build/gds/lfc_integrator.gds
	$(PYTHON_EXE) checks/guard_ring.py $< lfc_integrator

# Both configurations run whole, and either failing fails the target
signoff: netlist layout
	@status=0; \
	signoff run signoff/lfc.toml || status=1; \
	signoff run signoff/bias.toml || status=1; \
	exit $$status

# Hand sizing of the integrator's reset switch: settling and leakage at the corners
SWITCH_POINTS := ss,3.0,125,1.0 ss,3.0,125,2.0 ff,3.6,125,1.0 ff,3.6,125,2.0 tt,3.3,27,1.0

study-switch: build/netlist/lfc_integrator.spice
	@for point in $(SWITCH_POINTS); do \
		set -- $$(echo $$point | tr , ' '); \
		dir=build/study/switch/$$1_$$2_$$3_$$4; \
		tool/study.sh $$dir benches/integrator_switch.sp $< $$1 $$2 $$3 node=$$4 || exit 1; \
		! grep -q 'source stepping failed' $$dir/run.log \
			|| { echo "study-switch: the operating point at $$point did not converge"; exit 1; }; \
		settle=$$(awk '/^settle_ns =/ {print $$3}' $$dir/run.log); \
		leak=$$(awk '/^leak_pa =/ {print $$3}' $$dir/run.log); \
		estimate=$$(awk '/^estimate_ns =/ {print $$3}' $$dir/run.log); \
		[ -n "$$settle" ] && [ -n "$$leak" ] && [ -n "$$estimate" ] || { echo "study-switch: no figures at $$point"; exit 1; }; \
		printf '%-4s %s V %4s C  node %s V  settle %6.1f ns (R C ln 1000: %6.1f ns)  leakage %8.3g pA\n' \
			$$1 $$2 $$3 $$4 $$settle $$estimate $$leak; \
	done

# Predictions against signoff's measurements of the last run. Leakage waits for
# its bench, so only the offset rows are compared yet.
compare:
	tclsh bin/lofty-pulse compare lfc -rows offset,offset_bias_high,offset_bias_low,gap,resets

pending:
	@cat signoff/pending

clean:
	rm -rf build

# CPU per clock period on one thread at tt, 3.3 V, 27 C, with the sign-off's options. Each
# run names its deck, netlist and simulated clock periods (the offset search runs eight
# transients of 1.3 us)
COST_RUNS := offset_ramp,netlist,66 offset_ramp,extracted,66 offset,netlist,10.4 offset,extracted,10.4
SPICE_OPTIONS = $(shell sed -n 's/^options = "\(.*\)"$$/\1/p' signoff/lfc.toml)

build/extracted/%.spice: build/netlist/%.spice build/gds/%.gds
	@mkdir -p build/study
	@signoff extract signoff/lfc.toml $* > build/study/extract_$*.log 2>&1 \
		|| { echo "study: extraction of $* failed (see build/study/extract_$*.log)"; exit 1; }

# The converter as the sign-off simulates it before its own layout: the schematic's top
# level over the four extracted cells
CONVERTER_CELLS := lfc_integrator lfc_comparator lfc_clockgen lfc_control

build/study/lfc_converter.spice: build/netlist/lfc_converter.spice $(CONVERTER_CELLS:%=build/extracted/%.spice)
	@mkdir -p $(@D)
	@{ awk '/^\.subckt lfc_converter /,/^\.ends/' $<; cat $(CONVERTER_CELLS:%=build/extracted/%.spice); } > $@
	@grep -q '^\.subckt lfc_converter ' $@ || { echo "study: no lfc_converter subcircuit in $<"; exit 1; }

study-cost: build/extracted/lfc_comparator.spice build/study/lfc_converter.spice
	@[ -n "$(SPICE_OPTIONS)" ] || { echo "study-cost: no [spice] options in signoff/lfc.toml"; exit 1; }
	@echo "study-cost: options $(SPICE_OPTIONS)"
	@for run in $(COST_RUNS); do \
		set -- $$(echo $$run | tr , ' '); \
		dir=build/study/cost/$$1_$$2; \
		tool/study.sh -o "$(SPICE_OPTIONS)" $$dir benches/$$1.sp build/$$2/lfc_comparator.spice tt 3.3 27 || exit 1; \
		awk -v run="$$1 on $$2" -v periods=$$3 '{ cpu = $$1 + $$2; \
			printf "%-26s CPU %6.1f s for %4.1f periods, %5.0f ms a period\n", run, cpu, periods, cpu / periods * 1000 }' \
			$$dir/cpu.txt; \
		grep -h '^offset_mv\|^gap_ns' $$dir/run.log || true; \
	done
	@dir=build/study/cost/cost_converter; \
	tool/study.sh -o "$(SPICE_OPTIONS)" $$dir benches/cost_converter.sp build/study/lfc_converter.spice tt 3.3 27 || exit 1; \
	points=$$(awk '/^points =/ {print $$3}' $$dir/run.log); \
	iterations=$$(awk '/^Transient iterations =/ {print $$4}' $$dir/run.log); \
	[ -n "$$points" ] && [ -n "$$iterations" ] || { echo "study-cost: no time points or iterations in $$dir/run.log"; exit 1; }; \
	devices=$$(grep -ci '^x.* sg13_hv_[np]mos ' build/study/lfc_converter.spice); \
	awk -v points=$$points -v iterations=$$iterations -v devices=$$devices '{ cpu = $$1 + $$2; \
		printf "%-26s CPU %6.1f s for 100 periods, %5.0f ms a period, %d transistors, %.0f time points and %.0f iterations a period\n", \
			"converter, extracted cells", cpu, cpu * 10, devices, points / 100, iterations / 100 }' $$dir/cpu.txt

# Decision delay of the extracted comparator at the slow corner for two input steps; the
# difference over ln 10 is the latch's regeneration time constant
LATCH_STEPS := 0.002 0.02

study-latch: build/extracted/lfc_comparator.spice
	@rm -f build/study/latch/delays
	@for step in $(LATCH_STEPS); do \
		dir=build/study/latch/step_$$step; \
		tool/study.sh -o "$(SPICE_OPTIONS)" $$dir benches/latch_delay.sp $< ss 3.0 125 step=$$step || exit 1; \
		delay=$$(awk '/^delay_ns =/ {print $$3}' $$dir/run.log); \
		[ -n "$$delay" ] || { echo "study-latch: no delay in $$dir/run.log"; exit 1; }; \
		echo "$$step $$delay" >> build/study/latch/delays; \
	done
	@awk '{ delay[NR] = $$2; printf "step %5.1f mV: decision %6.2f ns after the enable edge\n", $$1 * 1000, $$2 } \
		END { printf "regeneration time constant %.2f ns\n", (delay[1] - delay[2]) / log(10) }' build/study/latch/delays

# Supply current of the extracted comparator between trips, at every corner, with IBIAS at 1 uA
study-supply: build/extracted/lfc_comparator.spice
	@[ -n "$(SPICE_OPTIONS)" ] || { echo "study-supply: no [spice] options in signoff/lfc.toml"; exit 1; }
	@for point in $(STUDY_CORNERS); do \
		set -- $$(echo $$point | tr , ' '); \
		dir=build/study/supply/$$1; \
		RES=$$5 CAP=$$6 tool/study.sh -o "$(SPICE_OPTIONS)" $$dir benches/comparator_supply.sp $< $$2 $$3 $$4 || exit 1; \
		idd=$$(awk '/^idd_ua =/ {print $$3}' $$dir/run.log); \
		trip=$$(awk '/^trip_max =/ {print $$3}' $$dir/run.log); \
		[ -n "$$idd" ] && [ -n "$$trip" ] || { echo "study-supply: no current or TRIP in $$dir/run.log"; exit 1; }; \
		awk -v trip=$$trip -v vdd=$$3 'BEGIN { exit !(trip < vdd / 2) }' \
			|| { echo "study-supply: TRIP rose at $$1, so the decisions were not all no"; exit 1; }; \
		printf '%-16s %6.2f uA\n' $$1 $$idd; \
	done

# Every corner of signoff/lfc.toml and signoff/lfc_full.toml: name, process, VDD, temperature,
# resistors and MIM
STUDY_CORNERS := tt,tt,3.3,27,typ,typ ss_3v0_125c,ss,3.0,125,wcs,wcs ff_3v6_m40c,ff,3.6,-40,bcs,bcs \
	ss_3v0_m40c,ss,3.0,-40,typ,typ ff_3v0_125c,ff,3.0,125,typ,typ ss_passives_bcs,ss,3.3,27,bcs,bcs \
	ff_passives_wcs,ff,3.3,27,wcs,wcs sf_3v0_125c,sf,3.0,125,typ,typ fs_3v6_m40c,fs,3.6,-40,typ,typ

# Non-overlap gaps of the extracted clock generator, loaded by the extracted comparator
build/study/gap_cells.spice: build/extracted/lfc_comparator.spice build/extracted/lfc_clockgen.spice
	@mkdir -p $(@D)
	cat $^ > $@

study-gap: build/study/gap_cells.spice
	@[ -n "$(SPICE_OPTIONS)" ] || { echo "study-gap: no [spice] options in signoff/lfc.toml"; exit 1; }
	@for point in $(STUDY_CORNERS); do \
		set -- $$(echo $$point | tr , ' '); \
		dir=build/study/gap/$$1; \
		RES=$$5 CAP=$$6 tool/study.sh -o "$(SPICE_OPTIONS)" $$dir benches/gap.sp $< $$2 $$3 $$4 || exit 1; \
		gaps=$$(awk '/^gap_ns =/ {printf " %.2f", $$3}' $$dir/run.log); \
		[ $$(echo $$gaps | wc -w) -eq 2 ] || { echo "study-gap: no two gaps in $$dir/run.log"; exit 1; }; \
		printf '%-16s gaps after PHI1 and PHI2 (ns):%s\n' $$1 "$$gaps"; \
	done

# Reset count of the converter over its extracted cells at every corner, at 100 and 50 nA,
# each run in its own folder on one thread, as many at once as JOBS
CONVERTER_CURRENTS := 100n 50n

study-converter: build/study/lfc_converter.spice
	@[ -n "$(SPICE_OPTIONS)" ] || { echo "study-converter: no [spice] options in signoff/lfc.toml"; exit 1; }
	@rm -rf build/study/converter
	@mkdir -p build/study/converter
	@for point in $(STUDY_CORNERS); do for current in $(CONVERTER_CURRENTS); do \
		echo $$point,$$current; done; done | \
	xargs -P $(JOBS) -I RUN sh -c 'set -- $$(echo RUN | tr , " "); \
		dir=build/study/converter/$${1}_$$7; \
		RES=$$5 CAP=$$6 tool/study.sh -o "$(SPICE_OPTIONS)" $$dir benches/resets.sp $< $$2 $$3 $$4 iph=$$7 \
			> build/study/converter/$${1}_$$7.out 2>&1; echo $$? > $$dir/status'
	@tclsh tool/converter_study.tcl build/study/converter \
		$(foreach point,$(STUDY_CORNERS),$(firstword $(subst $(comma), ,$(point)))) -currents "$(CONVERTER_CURRENTS)"
