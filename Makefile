# GOPAD
TCLSH ?= tclsh
TIMED := tools/timed
CELL := sky130_fd_io__top_gpiov2
PAD := gpiov2
# Grid of corners.tcl that make check builds, for the checks that must see each of its rows
GRID := ci
CORNERS := tt_025C_1v80_3v30 tt_150C_1v80_3v30
# Corners with a kit Liberty to compare with, and the corner of the one-point checks
KIT_CORNERS := tt_025C_1v80_3v30
POINT_CORNER := tt_025C_1v80_3v30
MAP_CORNERS := tt_150C_1v80_3v30
# Corner of the pad ring; the ring check refuses a Liberty of another corner than the ring's own
RING_CORNER := tt_150C_1v80_3v30
# Corners that make signoff runs, one configuration a corner, side by side
SIGNOFF_CORNERS := tt_025C_1v80_3v30 tt_150C_1v80_3v30
# The first build makes the Liberty and every capacitance deck, because signoff's fault copies
# run the capacitance check and rebuild OUT's capacitance on what is built when signoff starts;
# the second, beside signoff, every other deck, the ring's first. The two signoff runs, one core
# each, end well before the second build, so the second build takes a worker a core and shares
# the cores with them while they run
LIBERTY_STEPS := netlist,delay,capacitance,liberty
OTHER_STEPS := direct,timestep,merge,capacitance_step,map,unseen,ring
MAP_JOBS := $(shell nproc)
LIBERTY = $(wildcard build/liberty/*.lib)
RESULTS := build/results/gpiov2

# Kit location as CI sets it, for every tool called from here
PDK_ROOT := $(or $(PDK_ROOT),/opt/pdk)
PDK := $(or $(PDK),sky130A)
export PDK_ROOT PDK

.PHONY: check test build read synth accuracy check-kit check-capacitance check-capacitance-step check-three-state check-disable check-timestep check-merge check-sta-load check-unseen check-map-timestep check-map-bench check-ring check-ring-fault check-arcs check-pending bench-gap signoff clean

# The CI sample, in the order the README gives
check:
	mkdir -p build/report && date +%s.%N > build/report/check_start
	tools/setup
	rm -f build/report/core_seconds.tsv build/results/jobs_ci.tsv
	$(TIMED) test $(MAKE) --no-print-directory test
	$(TIMED) liberty ./gopad build --grid ci --steps $(LIBERTY_STEPS)
	$(TIMED) read $(MAKE) --no-print-directory read synth
	@echo "signoff runs beside the second build, one run and one core a corner; its verdicts follow when both have ended"
	@( $(TIMED) signoff $(MAKE) --no-print-directory signoff > build/report/signoff_run.log 2>&1 ) & signoff=$$!; \
	  $(TIMED) build env GOPAD_JOBS=$(MAP_JOBS) ./gopad build --grid ci --steps $(OTHER_STEPS); build=$$?; \
	  wait $$signoff; status=$$?; cat build/report/signoff_run.log; \
	  test $$build -eq 0 && test $$status -eq 0
	$(TIMED) accuracy $(MAKE) --no-print-directory accuracy
	$(TIMED) arcs $(MAKE) --no-print-directory check-arcs
	$(MAKE) --no-print-directory bench-gap
	$(MAKE) --no-print-directory check-pending
	$(TCLSH) tools/core_total.tcl build/report/core_seconds.tsv build/report/check_start

test:
	$(TCLSH) tests/all.tcl

build:
	./gopad build --grid ci

read:
	sta -no_init -no_splash -exit sta/read_all.tcl

synth:
	@set -e; for lib in build/liberty/*.lib; do yosys -q -p "read_liberty -lib $$lib; script synth/map.ys"; done

accuracy: check-kit check-capacitance check-capacitance-step check-three-state check-disable check-timestep check-merge check-sta-load \
	check-unseen check-map-timestep check-map-bench check-ring check-ring-fault

check-kit:
	@for c in $(KIT_CORNERS); do \
	  $(TCLSH) lib/check/kit.tcl --liberty build/liberty/$(CELL)__$$c.lib --report build/report/kit_$$c.md --netlist extracted || exit 1; \
	done

# Pin capacitance against direct runs, and PAD's against its small-signal value
check-capacitance:
	@for c in $(CORNERS); do \
	  $(TCLSH) lib/check/capacitance.tcl --liberty build/liberty/$(CELL)__$$c.lib \
	    --direct $(RESULTS)/$$c/capacitance.tsv --pad $(PAD) --report build/report/capacitance_$$c.md || exit 1; \
	  $(TCLSH) lib/check/pad_ac.tcl --liberty build/liberty/$(CELL)__$$c.lib --capacitance $(RESULTS)/$$c/capacitance.tsv \
	    --ac $(RESULTS)/$$c/pad_ac.tsv --report build/report/pad_ac_$$c.md || exit 1; \
	done

# Each Liberty capacitance against the same deck at a fine largest step
check-capacitance-step:
	@status=0; for c in $(CORNERS); do \
	  $(TCLSH) lib/check/capacitance_step.tcl --capacitance $(RESULTS)/$$c/capacitance.tsv \
	    --fine $(RESULTS)/$$c/capacitance_step.tsv --pad $(PAD) --report build/report/capacitance_step_$$c.md || status=1; \
	done; exit $$status

check-three-state:
	@for c in $(CORNERS); do \
	  $(TCLSH) lib/check/three_state.tcl --release $(RESULTS)/$$c/release.tsv --grid $(GRID) --report build/report/three_state_$$c.md || exit 1; \
	done

check-timestep:
	@for c in $(POINT_CORNER); do \
	  $(TCLSH) lib/check/timestep.tcl --delay $(RESULTS)/$$c/delay.tsv --timestep $(RESULTS)/$$c/timestep.tsv --grid $(GRID) --pad $(PAD) --report build/report/timestep_$$c.md || exit 1; \
	done

# The merged extracted netlist against the unmerged one at one delay point
check-merge:
	@for c in $(POINT_CORNER); do \
	  $(TCLSH) lib/check/timestep.tcl --against unmerged --delay $(RESULTS)/$$c/delay.tsv --timestep $(RESULTS)/$$c/merge.tsv --grid $(GRID) --pad $(PAD) --report build/report/merge_$$c.md || exit 1; \
	done

check-sta-load:
	@for c in $(CORNERS); do \
	  $(TCLSH) lib/check/sta_load.tcl --liberty build/liberty/$(CELL)__$$c.lib --delay $(RESULTS)/$$c/delay.tsv --load 12 --report build/report/sta_load_$$c.md || exit 1; \
	done

# The map at points that no grid holds, against their own transients
check-unseen:
	@for c in $(MAP_CORNERS); do \
	  $(TCLSH) lib/check/unseen.tcl --map build/map/$(CELL)__$$c.map --direct $(RESULTS)/$$c/unseen.tsv --grid $(GRID) --report build/report/unseen_$$c.md || exit 1; \
	done

# The pad ring's delays against the map at each pad's own averages, PAD load and input transition
check-ring:
	$(TCLSH) lib/check/ring.tcl --ring build/ring --map build/map/$(CELL)__$(RING_CORNER).map \
	  --liberty build/liberty/$(CELL)__$(RING_CORNER).lib --grid $(GRID) --limits signoff/gopad.limits.toml \
	  --report build/report/ring.md

# The ring check on the ring's own results with the droop sign reversed in a copy of lib/, which
# must fail on a delay value
check-ring-fault:
	$(TCLSH) tools/ring_fault.tcl --patch tests/faults/droop_sign.patch --ring build/ring \
	  --map build/map/$(CELL)__$(RING_CORNER).map --liberty build/liberty/$(CELL)__$(RING_CORNER).lib --grid $(GRID)

# One map point against the same point at a 10 ps step
check-map-timestep:
	@for c in $(MAP_CORNERS); do \
	  $(TCLSH) lib/check/timestep.tcl --against map --delay $(RESULTS)/$$c/map.tsv --timestep $(RESULTS)/$$c/map_timestep.tsv --grid $(GRID) --pad $(PAD) --report build/report/map_timestep_$$c.md || exit 1; \
	done

# The map file at its nominal point against the delay bench at the same load
check-map-bench:
	@for c in $(MAP_CORNERS); do \
	  $(TCLSH) lib/check/unseen.tcl --against delay_bench --map build/map/$(CELL)__$$c.map --direct $(RESULTS)/$$c/map_delay_bench.tsv --grid $(GRID) --report build/report/map_bench_$$c.md || exit 1; \
	done

check-arcs:
	$(TCLSH) lib/check/arcs.tcl --reports "$(foreach c,$(SIGNOFF_CORNERS),$(c) build/signoff/gopad-$(c)/report.json)" \
	  --results $(RESULTS) --liberty build/liberty --out build/report/arcs.md

# The delay bench against the edge bench at the direct runs' grid point, for the CI report
bench-gap:
	$(TCLSH) tools/bench_gap.tcl --grid ci --results $(RESULTS) --out build/report/bench_gap.tsv

# The disable tables of the full Liberty, written before any part is left out, against direct runs
check-disable:
	$(TCLSH) lib/check/arcs.tcl --arcs "{OE_N rise PAD}" --results $(RESULTS) --liberty build/liberty/full --out build/report/disable.md

# One run a corner, side by side, each with its own log; a run fails when its last line is
# neither SIGNOFF PASS nor SIGNOFF OPEN
signoff:
	@test -n "$(strip $(SIGNOFF_CORNERS))" || { echo "SIGNOFF_CORNERS names no corner"; exit 1; }
	@mkdir -p build/report; pids=""; \
	for c in $(SIGNOFF_CORNERS); do \
	  signoff run signoff/gopad.toml -D corner=$$c > build/report/signoff_$$c.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; set -- $(SIGNOFF_CORNERS); \
	for pid in $$pids; do \
	  wait $$pid; code=$$?; verdict=$$(tail -n 1 build/report/signoff_$$1.log); \
	  echo "$$1: $$verdict (exit $$code, build/report/signoff_$$1.log)"; \
	  echo "$$verdict" | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)' || status=1; \
	  shift; \
	done; \
	exit $$status

check-pending:
	$(TCLSH) lib/check/pending.tcl signoff/pending --left-out "$(wildcard build/report/left_out_*.tsv)"

clean:
	rm -rf build
