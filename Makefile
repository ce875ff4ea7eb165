# GOSHAWK-RCREF build and checks

SHELL := /bin/bash
IVERILOG ?= iverilog
VVP ?= vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test check signoff clean dr1

all: build/rcref_ctrl.vvp

build/rcref_ctrl.vvp: rtl/rcref_ctrl.sv benches/cosim/rcref_ctrl_cosim.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ -s rcref_ctrl_cosim $^

build/ctrl_wake_tb.vvp: rtl/rcref_ctrl.sv tests/ctrl_wake_tb.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ -s ctrl_wake_tb $^

build/ctrl_loop_tb.vvp: rtl/rcref_ctrl.sv tests/ctrl_loop_tb.sv
	@mkdir -p build
	$(IVERILOG) -g2012 -o $@ -s ctrl_loop_tb $^

# Tcl measurement tests, then the logic tests
test: build/ctrl_wake_tb.vvp build/ctrl_loop_tb.vvp
	tclsh tests/all.tcl
	$(VVP) -n build/ctrl_wake_tb.vvp | tee build/ctrl_wake_tb.log
	@grep -q ' passed, 0 failed' build/ctrl_wake_tb.log
	$(VVP) -n build/ctrl_loop_tb.vvp | tee build/ctrl_loop_tb.log
	@grep -q ' passed, 0 failed' build/ctrl_loop_tb.log

# signoff on every configuration; PASS or OPEN (all open items pending) passes
signoff: all
	@status=0; \
	for config in $(CONFIGS); do \
	    start=$$(date +%s); \
	    signoff run $$config > build/$$(basename $$config .toml).signoff.log 2>&1; \
	    code=$$?; \
	    tail -n 60 build/$$(basename $$config .toml).signoff.log; \
	    verdict=$$(tail -n 1 build/$$(basename $$config .toml).signoff.log); \
	    echo "$$config: $$verdict ($$(( $$(date +%s) - start )) s wall)"; \
	    case "$$verdict" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) status=1;; esac; \
	    [ $$code -eq 0 ] || status=1; \
	done; \
	echo "pending:"; cat signoff/pending; \
	exit $$status

check: test signoff

clean:
	rm -rf build

# DR-1: the null at tt and ss with 30 fF added on the OTA side of the input
# chopper, in a copy of the project; compare with the plain null bench
dr1:
	rm -rf build/dr1 && mkdir -p build/dr1
	git ls-files | tar -cf - -T - | tar -xf - -C build/dr1
	cd build/dr1 && patch -p1 < ../../tests/cases/dr1_added_capacitance.patch && $(MAKE) all
	cd build/dr1 && for corner in tt ss; do signoff sim signoff/rcref.toml null --corner $$corner --samples 0; done | tee ../dr1.log
