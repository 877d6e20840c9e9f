SHELL := /bin/bash
CARGO ?= cargo
PEMRF := target/release/pemrf
CONFIGS := signoff/primitives.toml

.PHONY: all build test check-rings check-repeat signoff check clean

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

check: test check-rings check-repeat signoff
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf build
