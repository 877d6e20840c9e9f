SHELL := /bin/bash
CARGO ?= cargo
PEMRF := target/release/pemrf
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
CONFIGS := signoff/primitives.toml
STUDY_DECKS := benches/studies

.PHONY: all build test check-rings check-repeat studies test-studies signoff check clean

all: build

build:
	$(CARGO) build --release --locked
	$(PEMRF) build --out build

test:
	$(CARGO) test --release --locked --workspace

check-rings: build
	$(PEMRF) check rings --gds build/gds

# a second build into its own folder must give the same bytes
check-repeat: build
	$(PEMRF) build --out build/repeat > /dev/null
	@for file in build/gds/*.gds; do \
		cmp $$file build/repeat/gds/$$(basename $$file) || exit 1; \
	done
	@echo "check-repeat: $$(ls build/gds/*.gds | wc -l) GDS files are byte-identical on a second build"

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

# signoff exits 1 on FAIL and 2 on ERROR; the last line must also be a verdict
signoff: build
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

check: test check-rings check-repeat test-studies studies signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
