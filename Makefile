# GOSHAWK-RCREF build and checks

SHELL := /bin/bash
IVERILOG ?= iverilog
VVP ?= vvp
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: all test check signoff clean dr1 offsets mismatch layout picture wake-closed-loop crossed profile flow

all: build/rcref_ctrl.vvp layout flow

layout: build/layout/rcref_integrator.gds

build/layout/rcref_integrator.gds: layout/rcref_integrator.tcl
	@mkdir -p build/layout
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/rcref_integrator.tcl > build/layout/rcref_integrator.log 2>&1 || { tail -n 20 build/layout/rcref_integrator.log; exit 1; }
	@grep -h '^rcref_integrator:' build/layout/rcref_integrator.log

# the layout picture in doc/ is committed; remake it after a layout change
picture: build/layout/rcref_integrator.gds
	$(PYTHON_EXE) layout/picture.py build/layout/rcref_integrator.gds doc/rcref_integrator_layout.png

# routed loop logic, ORFS on one thread, every file under build/flow
FLOW_RESULTS := build/flow/results/sky130hd/rcref_ctrl/base

CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

flow: $(FLOW_RESULTS)/6_final.odb build/ctrl_power.vvp

$(FLOW_RESULTS)/6_final.odb: rtl/rcref_ctrl.sv flow/config.mk flow/rcref_ctrl.sdc flow/run.sh
	flow/run.sh

# gate-level workload for the logic's power; the cell models' flip-flops
# take 1 ns so that the zero-delay clock tree can't race them
build/ctrl_power.vvp: $(FLOW_RESULTS)/6_final.odb tests/ctrl_power_tb.sv
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $@ -s ctrl_power_tb tests/ctrl_power_tb.sv \
	    $(FLOW_RESULTS)/6_final.v $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v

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

# Every configuration at once, each to its own log, because
# integrator.toml alone leaves most cores idle. PASS or OPEN (all open
# items pending) with a zero exit code passes.
signoff: all
	@pids=; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    rm -f build/$$name.signoff.wall; \
	    ( start=$$(date +%s); \
	      signoff run $$config > build/$$name.signoff.log 2>&1; code=$$?; \
	      echo $$(( $$(date +%s) - start )) > build/$$name.signoff.wall; \
	      exit $$code ) & \
	    pids="$$pids $$!"; \
	done; \
	codes=; \
	for pid in $$pids; do wait $$pid; codes="$$codes $$?"; done; \
	status=0; set -- $$codes; \
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    code=$$1; shift; \
	    tail -n 60 build/$$name.signoff.log; \
	    verdict=$$(tail -n 1 build/$$name.signoff.log); \
	    wall=$$(cat build/$$name.signoff.wall 2>/dev/null) || { wall=unknown; status=1; }; \
	    echo "$$config: $$verdict (exit $$code, $$wall s wall)"; \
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
	cd build/dr1 && for corner in tt ss; do signoff sim signoff/rcref.toml null --corner $$corner --samples 0 --schematic; done | tee ../dr1.log

# null at tt, schematic, with one known offset or mismatch at a time, each in
# a copy of the project (tests/cases/offsets); the plain run comes first
OFFSETS := $(basename $(notdir $(wildcard tests/cases/offsets/*.patch)))
offsets:
	rm -rf build/offsets build/offsets.log && mkdir -p build/offsets
	for name in none $(OFFSETS); do \
	    mkdir -p build/offsets/$$name; \
	    git ls-files | tar -cf - -T - | tar -xf - -C build/offsets/$$name; \
	    if [ $$name != none ]; then \
	        (cd build/offsets/$$name && patch -p1 < ../../../tests/cases/offsets/$$name.patch) || exit 1; \
	    fi; \
	    (cd build/offsets/$$name && $(MAKE) -s all && \
	        signoff sim signoff/rcref.toml null --corner tt --samples 0 --schematic > null.log 2>&1); \
	    echo "$$name $$(grep -o 'error_pct=[-0-9.e]*' build/offsets/$$name/null.log | tail -1)" | tee -a build/offsets.log; \
	done

# null at tt over 20 fixed mismatch seeds, extracted core
mismatch: all
	signoff sim signoff/rcref.toml null --corner tt --samples 20 2>&1 | tee build/mismatch.log

# DR-2: closed-loop wake at tt, ss and ff, from a configuration of its own
# in build/ so that signoff run never picks it up
WAKE_CORNERS ?= tt ss ff
WHOLE_CELLS := ["rcref_bias", "rcref_driver", "rcref_bridge", "rcref_integrator", "rcref_latch", "rcref_dco", "sky130_fd_sc_hd__buf_2"]

wake-closed-loop: all
	@mkdir -p build
	@printf '%s\n' 'include = "signoff/rcref.toml"' '' '[[bench]]' 'name = "wake_closed_loop"' \
	    'command = "tclsh benches/wake_closed_loop.tcl"' 'cell = $(WHOLE_CELLS)' 'minutes = 90' '' \
	    '[[spec]]' 'name = "wake_closed_loop"' 'figure = "wake_closed_loop.code_shift"' 'min = -2' 'max = 2' \
	    'unit = "codes"' 'about = "Code change over the first 8 drive periods after a closed-loop wake"' \
	    > build/wake_closed_loop.toml
	set -o pipefail; { status=0; for corner in $(WAKE_CORNERS); do \
	    signoff sim build/wake_closed_loop.toml wake_closed_loop --corner $$corner || status=1; \
	 done; exit $$status; } 2>&1 | tee build/wake_closed_loop.log

# Crossed corners outside CI: each block's shortest bench at ss with 1.98 V,
# ff with 1.62 V, and the passives against the transistors from a copy of
# the configuration in build/ with two corners of its own. The null runs last.
CROSSED_BENCHES ?= bias driver ota_gain boosters cmfb latch dco dco_glitch null

build/crossed.toml: signoff/rcref.toml signoff/rcref.limits.toml
	@mkdir -p build
	@{ printf '%s\n' 'kind = "models"' 'kit = "sky130"' '' '[models]' \
	    'no_liberty = "crossed corners of the schematic benches, outside sign-off"' '' \
	    '[[corner]]' 'name = "ss_rclow"' 'process = "ss"' 'vdd = 1.62' 'temp = -40' 'res = "low"' 'cap = "low"' 'params = {vddd = 1.62}' '' \
	    '[[corner]]' 'name = "ff_rchigh"' 'process = "ff"' 'vdd = 1.98' 'temp = 85' 'res = "high"' 'cap = "high"' 'params = {vddd = 1.98}' ''; \
	  sed -e '/^include = /d' signoff/rcref.toml; } > $@

# The DCO's frequency at code 8,32 over the supply range at tt, ss and ff
# comes from a bench of its own, in a configuration written to build/.
build/supply.toml: signoff/rcref.toml
	@mkdir -p build
	@printf '%s\n' 'include = "signoff/rcref.toml"' '' '[[bench]]' 'name = "dco_supply"' \
	    'command = "tclsh benches/dco_supply.tcl"' 'cell = ["rcref_dco", "sky130_fd_sc_hd__buf_2"]' 'minutes = 30' \
	    > $@

# Each run's whole log is kept in build/crossed/, because signoff sim empties
# its folder at the next run of the same bench and prints only the first
# figures.
crossed: all build/crossed.toml build/supply.toml
	@rm -rf build/crossed && mkdir -p build/crossed
	@set -o pipefail; { status=0; \
	 keep() { for log in build/signoff/$$1.sim.$$2/spec/$$2/*/command.log build/signoff/$$1.sim.$$2/spec/$$2/*/run.log; do \
	     [ -f $$log ] && cp $$log build/crossed/$$2.$$(basename $$(dirname $$log)).log; done; true; }; \
	 for corner in tt ss ff; do \
	    signoff sim build/supply.toml dco_supply --corner $$corner || status=1; keep supply dco_supply; \
	 done; \
	 for bench in $(CROSSED_BENCHES); do \
	    high="--at vdd=1.98"; low="--at vdd=1.62"; \
	    if grep -qs vddd benches/$$bench.sp benches/$$bench.tcl; then \
	        high="$$high --at vddd=1.98"; low="$$low --at vddd=1.62"; fi; \
	    signoff sim signoff/rcref.toml $$bench --corner ss $$high || status=1; keep rcref $$bench; \
	    signoff sim signoff/rcref.toml $$bench --corner ff $$low || status=1; keep rcref $$bench; \
	    signoff sim build/crossed.toml $$bench --corner ss_rclow || status=1; keep crossed $$bench; \
	    signoff sim build/crossed.toml $$bench --corner ff_rchigh || status=1; keep crossed $$bench; \
	 done; exit $$status; } 2>&1 | tee build/crossed.log

# CPU time of a short whole-circuit transient under several simulator
# settings at tt, for example make profile PROFILE_US=6 PROFILE_SETTINGS="before loose"
PROFILE_US ?= 2
PROFILE_SETTINGS ?=

profile: all
	@mkdir -p build
	@printf '%s\n' 'include = "signoff/rcref.toml"' '' '[[bench]]' 'name = "profile"' \
	    'command = "tclsh benches/profile.tcl $(PROFILE_US) $(PROFILE_SETTINGS)"' 'cell = $(WHOLE_CELLS)' 'minutes = 60' \
	    > build/profile.toml
	set -o pipefail; signoff sim build/profile.toml profile --corner tt 2>&1 | tee build/profile.log

# The model's typical-corner parameters in tests/cases/ for the logic bench,
# from the model bench at tt without its transistor null. signoff sim then
# exits non-zero for the unmeasured null row, so the run is judged by the
# file it leaves; signoff empties the run folder first.
MODEL_RUN := build/signoff/rcref.sim.model/spec/model/tt

.PHONY: model-params

model-params: all
	-MODEL_NO_NULL=1 signoff sim signoff/rcref.toml model --corner tt
	test -s $(MODEL_RUN)/model.params
	{ echo "# generated by make model-params from signoff sim signoff/rcref.toml model --corner tt at $$(git rev-parse --short HEAD)"; \
	  cat $(MODEL_RUN)/model.params; } > tests/cases/model_tt.params

# period jitter of the DCO at code 8,32, an estimate from .noise, at tt,
# ss and ff from a configuration written to build/
.PHONY: jitter
jitter: all
	@mkdir -p build
	@printf '%s\n' 'include = "signoff/rcref.toml"' '' '[[bench]]' 'name = "jitter"' \
	    'command = "tclsh benches/jitter.tcl"' 'cell = ["rcref_dco", "sky130_fd_sc_hd__buf_2"]' 'minutes = 20' \
	    > build/jitter.toml
	set -o pipefail; { status=0; for corner in tt ss ff; do \
	    signoff sim build/jitter.toml jitter --corner $$corner || status=1; \
	 done; exit $$status; } 2>&1 | tee build/jitter.log

# Frequency from -40 to 85 C before and after the one-point trim at 27 C,
# on the model with its parameters from block runs at each temperature,
# and the datasheet's plots
DATASHEET_TEMPS ?= -40 -15 10 27 55 85

.PHONY: datasheet dr8
datasheet: all
	rm -rf build/datasheet
	set -o pipefail; tclsh scripts/datasheet.tcl signoff/rcref.toml build/datasheet "tt ss ff" "$(DATASHEET_TEMPS)" 2>&1 | tee build/datasheet.log
	tclsh scripts/plots.tcl build/datasheet doc

# DR-8: a die at 27 C with res and cap low, and one with both high, trimmed
# toward 16 MHz by the one-point procedure on the model
build/dr8.toml: signoff/rcref.toml signoff/rcref.limits.toml
	@mkdir -p build
	@{ printf '%s\n' 'kind = "models"' 'kit = "sky130"' '' '[models]' \
	    'no_liberty = "trimmable window at 27 C, outside sign-off"' '' \
	    '[[corner]]' 'name = "tt_rclow"' 'process = "tt"' 'vdd = 1.8' 'temp = 27' 'res = "low"' 'cap = "low"' 'params = {vddd = 1.8}' '' \
	    '[[corner]]' 'name = "tt_rchigh"' 'process = "tt"' 'vdd = 1.8' 'temp = 27' 'res = "high"' 'cap = "high"' 'params = {vddd = 1.8}' ''; \
	  sed -e '/^include = /d' signoff/rcref.toml; } > $@

dr8: all build/dr8.toml
	rm -rf build/dr8
	set -o pipefail; tclsh scripts/datasheet.tcl build/dr8.toml build/dr8 "tt_rclow tt_rchigh" 27 2>&1 | tee build/dr8.log

# DR-3: the lock placed at fine 62 of coarse 8 on the typical model
.PHONY: dr3
dr3: all
	set -o pipefail; tclsh scripts/dr3.tcl tests/cases/model_tt.params build/dr3 2>&1 | tee build/dr3.log
