SHELL := /bin/bash
CARGO ?= cargo
PEMRF := target/release/pemrf
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
CONFIGS := signoff/primitives.toml signoff/classe.toml
STUDY_DECKS := benches/studies

.PHONY: all build test stage-checks stop-sweep bench-timing test-stage-checks check-rings check-centroids test-centroids check-spirals test-spirals check-repeat extract studies \
	test-studies driver-study test-driver-study sizing-report check-sizing-report sizing-timing spiral-report \
	check-spiral-report signoff check clean

all: build

build:
	$(CARGO) build --release --locked
	$(PEMRF) build --out build
	$(PEMRF) block --record sizing/classe_pa.toml --out build/spice/classe_pa.spice

test:
	$(CARGO) test --release --locked --workspace

check-rings: build
	$(PEMRF) check rings --gds build/gds

check-centroids: build
	$(PEMRF) check centroids --gds build/gds

# the command on a folder without the pairs' GDS must fail
test-centroids: build
	@mkdir -p build/test-centroids/empty
	@if $(PEMRF) check centroids --gds build/test-centroids/empty > build/test-centroids/empty.txt 2>&1 \
		|| ! grep -q "error" build/test-centroids/empty.txt; then \
		echo "test-centroids: a folder without GDS did not fail"; cat build/test-centroids/empty.txt; exit 1; \
	fi
	@echo "test-centroids: a folder without GDS failed"

# the project's spiral rule on every spiral cell of a build, each against its own schematic
SPIRAL_BUILD := build
check-spirals: build
	@mkdir -p $(SPIRAL_BUILD)/lvs
	@cells=$$(ls $(SPIRAL_BUILD)/gds/spiral_*.gds 2> /dev/null); \
	[ -n "$$cells" ] || { echo "check-spirals: no spiral cell in $(SPIRAL_BUILD)/gds"; exit 1; }; \
	failed=0; \
	for gds in $$cells; do \
		cell=$$(basename $$gds .gds); \
		log=$(SPIRAL_BUILD)/lvs/$$cell.txt; \
		klayout -b -r lvs/spiral.lvs -rd input=$$gds -rd schematic=$(SPIRAL_BUILD)/spice/$$cell.spice \
			-rd report=$(SPIRAL_BUILD)/lvs/$$cell.lvsdb > $$log 2>&1; \
		status=$$?; \
		if [ $$status -eq 0 ] && [ "$$(tail -n 1 $$log)" = "spiral LVS: match" ]; then \
			echo "check-spirals: $$cell matches"; \
		else \
			echo "check-spirals: $$cell failed (exit $$status), see $$log"; \
			sed 's/^/    /' $$log; \
			failed=1; \
		fi; \
	done; \
	exit $$failed

# check-spirals on builds made from the first sweep spiral: none, its schematic given one turn
# more, and no schematic, each with the message it must give
test-spirals: build
	@first=$$(ls build/gds/spiral_*.gds 2> /dev/null | head -n 1); \
	[ -n "$$first" ] || { echo "test-spirals: no spiral cell in build/gds"; exit 1; }; \
	cell=$$(basename $$first .gds); \
	cases=build/test-spirals; \
	rm -rf $$cases; \
	for case in none turns schematic; do mkdir -p $$cases/$$case/gds $$cases/$$case/spice; done; \
	cp $$first $$cases/turns/gds/ && cp $$first $$cases/schematic/gds/ || exit 1; \
	awk '{ for (i = 1; i <= NF; i++) if ($$i ~ /^nr_r=/) $$i = "nr_r=" substr($$i, 6) + 1; print }' \
		build/spice/$$cell.spice > $$cases/turns/spice/$$cell.spice; \
	grep -q "nr_r=" $$cases/turns/spice/$$cell.spice || { echo "test-spirals: no nr_r in $$cell.spice"; exit 1; }; \
	for expected in "none:no spiral cell in" "turns:the turn count nr_r is" "schematic:does not exist"; do \
		case=$${expected%%:*}; \
		if $(MAKE) --no-print-directory -o build check-spirals SPIRAL_BUILD=$$cases/$$case \
			> $$cases/$$case.txt 2>&1; then \
			echo "test-spirals: the $$case case passed"; cat $$cases/$$case.txt; exit 1; \
		fi; \
		grep -q -F "$${expected#*:}" $$cases/$$case.txt \
			|| { echo "test-spirals: the $$case case did not give '$${expected#*:}'"; cat $$cases/$$case.txt; exit 1; }; \
	done
	@echo "test-spirals: every case failed with its expected message"

# a second build into its own folder must give the same bytes
check-repeat: build
	$(PEMRF) build --out build/repeat > /dev/null
	@for file in build/gds/*.gds; do \
		cmp $$file build/repeat/gds/$$(basename $$file) || exit 1; \
	done
	@echo "check-repeat: $$(ls build/gds/*.gds | wc -l) GDS files are byte-identical on a second build"
	@cmp build/models/spiral.spice models/spiral.spice \
		|| { echo "check-repeat: models/spiral.spice differs from the one pemrf build writes, copy build/models/spiral.spice"; exit 1; }

# the project's own extracted netlist of every spiral of the sweep, each cell in its own run
# folder; every cell is tried, so that one run reports all that fail
extract: build
	@cells=$$($(PEMRF) list --spirals) || exit 1; \
	[ -n "$$cells" ] || { echo "extract: the sweep holds no spiral"; exit 1; }; \
	failed=""; \
	for cell in $$cells; do \
		PEMRF=$(PEMRF) lvs/extract build/gds/$$cell.gds build/spice/$$cell.spice \
			build/extract/$$cell build/extracted/$$cell.spice || failed="$$failed $$cell"; \
	done; \
	[ -z "$$failed" ] || { echo "extract: no extracted netlist for$$failed"; exit 1; }

# ngspice -b exits 0 after an aborted analysis or a failed measurement, so the log is
# searched for them, and every figure must be a finite number
studies: build
	@test -n "$(PDK_ROOT)" || { echo "studies: PDK_ROOT is not set"; exit 1; }
	@for deck in $(STUDY_DECKS)/*.sp; do \
		[ -f "$$deck" ] || { echo "studies: no deck in $(STUDY_DECKS)"; exit 1; }; \
		name=$$(basename $$deck .sp); \
		folder=build/studies/$$name; \
		log=$$folder/$$name.log; \
		rm -rf $$folder; mkdir -p $$folder; \
		cp $(SPICEINIT) $$deck $$folder/ || exit 1; \
		( cd $$folder && PDK=ihp-sg13g2 ngspice -b $$name.sp > $$name.log 2>&1 ) \
			|| { echo "study $$name: ngspice exited with an error, see $$log"; exit 1; }; \
		if grep -q -i -E 'error|fail|abort|too small|not available' $$log; then \
			echo "study $$name: ngspice reported a failure, see $$log"; exit 1; \
		fi; \
		figures=$$(grep -E '^[a-z0-9_]+ = ' $$log); \
		[ -n "$$figures" ] || { echo "study $$name: no figure was printed, see $$log"; exit 1; }; \
		if grep -v -q -E ' = -?[0-9]\.[0-9]+e[-+][0-9]+$$' <<< "$$figures"; then \
			echo "study $$name: a figure is not a finite number, see $$log"; exit 1; \
		fi; \
		echo "study $$name:"; \
		sed 's/^/    /' <<< "$$figures"; \
	done

# the study runner on its own cases, each with the message it must give, and on a
# folder without decks
test-studies: build
	@for case in tests/cases/studies/*/; do \
		expected=$$(cat $$case/expected) || exit 1; \
		$(MAKE) --no-print-directory -o build studies STUDY_DECKS=$$case > build/test-studies.txt 2>&1; \
		grep -q -F "$$expected" build/test-studies.txt \
			|| { echo "test-studies: $$case did not give '$$expected'"; cat build/test-studies.txt; exit 1; }; \
	done
	@if $(MAKE) --no-print-directory -o build studies STUDY_DECKS=tests/cases/studies/none > build/test-studies.txt 2>&1 \
		|| ! grep -q "no deck in" build/test-studies.txt; then \
		echo "test-studies: a folder without decks did not fail"; exit 1; \
	fi
	@echo "test-studies: every case of tests/cases/studies gave its expected message"

# the driver study, outside check: every chain at every corner, two ngspice runs at a time, then
# the generated part of doc/driver.md; six_stage stays out because its gate stops at slow_hot
DRIVER_CHAINS := two_stage_190 two_stage_245 two_stage_300 two_stage_360 four_stage
DRIVER_CHOSEN := two_stage_245
DRIVER_CORNERS := typ slow_hot fast_cold
driver-study: build
	@rm -rf build/driver
	@for chain in $(DRIVER_CHAINS); do \
		for corner in $(DRIVER_CORNERS); do echo "$$chain $$corner build/driver/$${chain}_$$corner"; done; \
	done | xargs -P 2 -L 1 benches/driver/run || { echo "driver-study: a run failed"; exit 1; }
	benches/driver/report build/driver doc/driver.md $(DRIVER_CHOSEN) $(DRIVER_CHAINS)

# the study's figure checks, chain tables and report on cases of their own, without ngspice
test-driver-study:
	benches/driver/test

SIZING_REPORT := $(CARGO) run --release --locked -q -p pemrf-sizing --bin sizing-report --

sizing-report:
	$(SIZING_REPORT) --out doc/sizing.md

# a committed document must be what its generator writes now: the generator, the folder of
# the fresh copy, the document and the target that rewrites it
define check_generated
	@mkdir -p $(2)
	$(1) --out $(2)/$(notdir $(3))
	@cmp $(2)/$(notdir $(3)) $(3) \
		|| { echo "$@: $(3) differs from its generator's output, run make $(4)"; exit 1; }
	@echo "$@: $(3) is its generator's output"
endef

check-sizing-report:
	$(call check_generated,$(SIZING_REPORT),build/sizing,doc/sizing.md,sizing-report)

SPIRAL_REPORT := $(CARGO) run --release --locked -q -p pemrf-cells --bin spiral-report --

spiral-report:
	$(SPIRAL_REPORT) --out doc/spiral.md

check-spiral-report:
	$(call check_generated,$(SPIRAL_REPORT),build/spiral,doc/spiral.md,spiral-report)

# One sizing solve against an ngspice transient to steady state of the same network, each
# timed as a whole process. The result is written to doc/sizing_timing.md.
SIZING_TIMING := build/sizing/timing
SIZING_TIMING_CASE := benches/sizing/finite_feed_q2.toml
sizing-timing: build
	@rm -rf $(SIZING_TIMING); mkdir -p $(SIZING_TIMING)
	@cp tests/cases/sizing/ngspice/class_e.sp $(SIZING_TIMING)/
	@start=$$(date +%s.%N); \
	$(PEMRF) size $(SIZING_TIMING_CASE) --out $(SIZING_TIMING)/record.toml \
		--spice $(SIZING_TIMING)/network.inc || exit 1; \
	middle=$$(date +%s.%N); \
	( cd $(SIZING_TIMING) && OMP_NUM_THREADS=1 ngspice -b -n class_e.sp > class_e.log 2>&1 ) \
		|| { echo "sizing-timing: ngspice failed, see $(SIZING_TIMING)/class_e.log"; exit 1; }; \
	end=$$(date +%s.%N); \
	if grep -q -i -E 'error|fatal|abort|too small' $(SIZING_TIMING)/class_e.log; then \
		echo "sizing-timing: ngspice reported a failure, see $(SIZING_TIMING)/class_e.log"; exit 1; \
	fi; \
	grep -q -E '^pout = ' $(SIZING_TIMING)/class_e.log \
		|| { echo "sizing-timing: ngspice printed no pout"; exit 1; }; \
	{ \
		echo "<!-- Generated by \`make sizing-timing\`. Edit its generator, not this file. -->"; \
		echo "# Sizing time against a transient"; \
		echo; \
		echo "One run of \`make sizing-timing\` on $$(date -u +%Y-%m-%d) timed \`pemrf size $(SIZING_TIMING_CASE)\` (the sizing solve with its record and ngspice include) and \`ngspice -b -n\` of tests/cases/sizing/ngspice/class_e.sp on that include (80 periods at 2000 steps each, one thread), each as a whole process. The times depend on the machine and its load, and gate nothing."; \
		echo; \
		echo "| process | seconds |"; \
		echo "|---|---|"; \
		awk -v a=$$start -v b=$$middle -v c=$$end 'BEGIN { \
			printf "| pemrf size | %.3f |\n| ngspice to steady state | %.3f |\n\nThe transient took %.0f times as long as the sizing solve.\n", b - a, c - b, (c - b) / (b - a) }'; \
	} > doc/sizing_timing.md
	@cat doc/sizing_timing.md

# the switch and driver tables of the sizing crate, outside check: the switch deck and the tran
# bench at every corner and the study deck stage_switch_typ, three ngspice runs at a time, then
# sizing/tables/CORNER.toml, written only when every comparison holds
TABLES := build/tables
TABLE_CORNERS := typ slow_hot fast_cold
sizing-tables: build
	@rm -rf $(TABLES); mkdir -p $(TABLES) sizing/tables
	@{ for corner in $(TABLE_CORNERS); do \
		echo "benches/stage/run benches/tran.sp $$corner $(TABLES)/$$corner/tran"; \
	done; for corner in $(TABLE_CORNERS); do \
		echo "benches/tables/run $$corner $(TABLES)/$$corner/switch"; \
	done; echo "benches/tables/study $(TABLES)/stage_switch_typ"; } \
		| xargs -P 3 -L 1 env || { echo "sizing-tables: a run failed"; exit 1; }
	@for corner in $(TABLE_CORNERS); do \
		vdrv=$$(awk '/^\.param/ { for (i = 1; i < NF; i++) if ($$i == "vdrv") print $$(i + 2) }' \
			benches/stage/corners/$$corner.inc); \
		[ -n "$$vdrv" ] || { echo "sizing-tables: no vdrv in benches/stage/corners/$$corner.inc"; exit 1; }; \
		study=; [ $$corner = typ ] && study="--study $(TABLES)/stage_switch_typ/run.log"; \
		$(PEMRF) tables write --corner $$corner --vdrv $$vdrv --folder $(TABLES)/$$corner $$study \
			--out sizing/tables/$$corner.toml || exit 1; \
	done

# copies of the stage's description with the [switch] and capacitances of each corner's tables,
# sized with pemrf size; the committed description and record stay as they are
sizing-from-tables: build
	@mkdir -p $(TABLES)/described
	@for corner in $(TABLE_CORNERS); do \
		copy=$(TABLES)/described/$$corner; \
		$(PEMRF) tables describe --description sizing/classe_pa.description.toml \
			--tables sizing/tables/$$corner.toml --out $$copy.description.toml || exit 1; \
		$(PEMRF) size $$copy.description.toml --out $$copy.toml || exit 1; \
		echo "$$corner:"; \
		sed -n '/^\[free\]/,/^\[figures.losses_w\]/p' $$copy.toml | grep ' = ' | sed 's/^/    /'; \
	done

# the stage benches outside signoff, on the schematic at typ: the second computations of the
# tran figures, and the stepped sweep against separate runs at 0.20, 0.50 and 0.80 V
STAGE := build/stage
stage-checks: build
	@rm -rf $(STAGE)/checks; mkdir -p $(STAGE)/checks
	@{ echo "APPEND=benches/stage/tran_checks.inc benches/stage/run benches/tran.sp typ $(STAGE)/checks/tran"; \
		echo "benches/stage/run benches/amam.sp typ $(STAGE)/checks/amam"; \
		for level in 0.2 0.5 0.8; do \
			echo "benches/stage/run benches/stage/level.sp typ $(STAGE)/checks/level_$$level level=$$level"; \
		done; } | xargs -P 4 -L 1 env || { echo "stage-checks: a run failed"; exit 1; }
	$(PEMRF) post tran --file $(STAGE)/checks/tran/tran.txt > $(STAGE)/checks/tran/figures.txt
	$(PEMRF) post amam --levels --file $(STAGE)/checks/amam/amam.txt > $(STAGE)/checks/amam/figures.txt
	@benches/stage/compare $(STAGE)/checks

# compare and stops on their own cases, with no simulation
test-stage-checks:
	@benches/stage/test

# tran and amam at the three corners, all six runs at once as signoff runs them, with the wall time
# of each
bench-timing: build
	@rm -rf $(STAGE)/timing; mkdir -p $(STAGE)/timing
	@for bench in tran amam; do for corner in typ slow_hot fast_cold; do \
		echo "benches/stage/run benches/$$bench.sp $$corner $(STAGE)/timing/$${bench}_$$corner"; \
	done; done | xargs -P 6 -L 1 env || { echo "bench-timing: a run failed"; exit 1; }

# the tran bench at fast_cold with the drive stopped for 1 to 20 periods, for the largest VDRV
stop-sweep: build
	@rm -rf $(STAGE)/stop; mkdir -p $(STAGE)/stop
	@for stop in $$(seq 1 20); do \
		echo "APPEND=benches/stage/stop_checks.inc benches/stage/run benches/tran.sp fast_cold $(STAGE)/stop/$$stop stop=$$stop"; \
	done | xargs -P 4 -L 1 env || { echo "stop-sweep: a run failed"; exit 1; }
	@benches/stage/stops $(STAGE)/stop

# signoff exits 1 on FAIL and 2 on ERROR; the last line must also be a verdict
signoff: extract
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		signoff run $$config | tee build/logs/signoff-$$name.txt; \
		status=$${PIPESTATUS[0]}; \
		verdict=$$(tail -n 1 build/logs/signoff-$$name.txt); \
		case "$$verdict" in \
			"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
			*) echo "make: signoff on $$config ended in '$$verdict'"; exit 1 ;; \
		esac; \
		[ $$status -eq 0 ] || { echo "make: signoff on $$config exited $$status"; exit 1; }; \
	done

check: test check-sizing-report check-spiral-report check-rings check-centroids test-centroids \
	check-spirals test-spirals \
	check-repeat test-studies test-driver-study test-stage-checks studies signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
