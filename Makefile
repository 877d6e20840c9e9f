SHELL := /bin/bash
CARGO ?= cargo
PEMRF := target/release/pemrf
SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
CONFIGS := signoff/primitives.toml

.PHONY: all build test check-rings check-repeat studies signoff check clean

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

# each study deck runs in its own folder beside the kit's .spiceinit, and fails on any
# error or failed measurement that ngspice reports
studies: build
	@test -n "$(PDK_ROOT)" || { echo "studies: PDK_ROOT is not set"; exit 1; }
	@for deck in benches/studies/*.sp; do \
		name=$$(basename $$deck .sp); \
		folder=build/studies/$$name; \
		rm -rf $$folder; mkdir -p $$folder; \
		cp $(SPICEINIT) $$deck $$folder/ || exit 1; \
		( cd $$folder && PDK=ihp-sg13g2 ngspice -b $$name.sp > $$name.log 2>&1 ) \
			|| { echo "study $$name: ngspice exited with an error, see $$folder/$$name.log"; exit 1; }; \
		if grep -q -i -E 'error|failed|not available' $$folder/$$name.log; then \
			echo "study $$name: ngspice reported a failure, see $$folder/$$name.log"; exit 1; \
		fi; \
		echo "study $$name:"; \
		grep -E '^[a-z0-9_]+ = ' $$folder/$$name.log | sed 's/^/    /'; \
	done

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

check: test check-rings check-repeat studies signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
