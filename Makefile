# hadal-flash: netlists, co-simulation library, benches and tests (make help prints this).
#   make help                     this list
#   make, make all                netlists and cosim
#   make netlists                 xschem leaf cells -> build/xschem/NAME.spice
#   make cosim                    flash4_enc_cosim.so for ngspice d_cosim (Verilator via vlnggen)
#   make enc-vectors              d_cosim deck: known thermometer vectors through the encoder
#   make test-measure             known-answer cases of the loop-gain measurement
#   make test-knee                known-answer cases of the tail-margin knee, az_op's replica
#   make test                     the project's own tests, ending in the tcltest count
#   make bench B=staircase C=tt   one bench at one corner through signoff sim
#   make layout                   the drawn slice (build/layout) and its LVS netlist (build/slice)
#   make signoff                  signoff run on each configuration
#   make check                    what CI runs: make test, then make signoff
#   make clean                    remove build/
# Outside CI:
#   make layout-png               doc/slice_layout.png from the drawn slice
#   make flow                     the encoder through the stock OpenROAD flow (build/flow)
#   make logic                    the encoder's self-checking bench and reset test in Icarus
#   make offset                   residual offset on the schematic slice, 30 seeds a corner
#   make agree-tt                 the agree bench at tt, kept for the datasheet's plots
#   make agree-fine               model against transistors at each code edge to 1/64 LSB, three corners
#   make sndr-sweep               model SNDR against input frequency at tt, ss_cold, ff_hot
#   make plots                    the datasheet's plots from those three runs (gnuplot)
#   make budget-dev               latch-offset, clkgen-timing, bootstrap-level, ladder-settling
#   make latch-offset             StrongARM and SR latch offset, 30 seeds a corner
#   make clkgen-timing            phase edges of the slice fixture
#   make bootstrap-level          gate drive of the VIN switches
#   make ladder-settling          tap 8 error at the sampling instant, VIN full scale
#   make offset-open              preamp and latch offset without auto-zero, 30 seeds a corner
#   make kickback                 VIN, C+ plate and tap 8 error at the sampling instant
#   make budget                   ladder, kickback, skew, noise, startup
#   make ladder                   DC tap errors, LADDER_SAMPLES seeds a corner (100)
#   make skew                     sampling instant of the 15 slices, at ss_cold
#   make noise                    input-referred noise of one comparator; rppd against 4kTR
#   make startup                  flash4 and the encoder from a supply ramp
#   make crossings                the short benches at the crossing corners, slice at taps 1, 8, 15
SHELL    := /bin/bash
export PDK := ihp-sg13g2
ifndef PDK_ROOT
ifneq ($(MAKECMDGOALS),help)
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
endif
export PDK_ROOT

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM   := xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

B ?= staircase
C ?= tt

.PHONY: all help netlists cosim enc-vectors test-measure test-knee bench test signoff check clean
all: netlists cosim

netlists: $(NETLISTS)

# xschem needs ~/.xschem when HOME is empty; one netlist a call, checked for
# missing symbols (a kit device that did not resolve netlists as 'IS MISSING').
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(HOME)/.xschem
	cd xschem && $(XSCHEM) -o ../$(@D) $*.sch >/dev/null
	@test -s $@ || { echo "netlist $@ not written"; exit 1; }
	@! grep -n -i 'is missing' $@ || { echo "missing symbol in $@"; rm -f $@; exit 1; }

# ---- the drawn slice (Magic Tcl with the kit's device generators) ----
# build/layout holds the block cells, the resistors' GDS and slice.mag; build/slice
# holds the slice's netlist with its children's subcircuits, for LVS.
MAGIC      := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
SLICE_KIDS := tgate tgate_fb preamp strongarm srlatch ladder_seg

.PHONY: layout layout-png
layout: build/layout/slice.mag build/slice/slice.spice

# the resistors are the kit's KLayout PCells (Magic's own rppd and rhigh lack EXTBlock),
# read into Magic with their layers kept
PYTHON_EXE ?= python3
build/layout/slice.mag: $(wildcard layout/*.tcl layout/*.py)
	@rm -rf $(@D) && mkdir -p $(@D)
	$(PYTHON_EXE) layout/resistors.py $(@D)/resistors.gds
	cd $(@D) && $(MAGIC) ../../layout/slice.tcl > slice.log 2>&1; \
	  test -s slice.mag && grep -q '^layout: slice written' slice.log || { tail -30 slice.log; echo "slice.mag not written"; exit 1; }

# The estimated wire loads (Cw*) stand for wires that the layout draws, so the LVS
# netlist leaves them out.
build/slice/slice.spice: $(SLICE_KIDS:%=build/xschem/%.spice) spice/slice.spice
	@mkdir -p $(@D)
	{ echo "* slice with its children, written by make from build/xschem and spice/slice.spice"; \
	  cat $(SLICE_KIDS:%=build/xschem/%.spice); grep -v '^Cw' spice/slice.spice; } > $@
	@! grep -q '^Cw' $@

# the datasheet's layout picture, committed as doc/slice_layout.png
layout-png: build/layout/slice.mag
	cd build/layout && $(MAGIC) ../../layout/write_gds.tcl > gds.log 2>&1; test -s slice.gds || { tail -20 gds.log; exit 1; }
	$(PYTHON_EXE) layout/png.py build/layout/slice.gds doc/slice_layout.png

# ---- encoder co-simulation (d_cosim with Verilator through ngspice vlnggen) ----
RTL := rtl/flash4_enc.sv rtl/flash4_enc_cosim.sv
cosim: build/cosim/flash4_enc_cosim.so

# vlnggen names its output after the first argument ending in '.v' (with no
# such argument it writes a hidden '.so'), so the wrapper is copied as
# flash4_enc_cosim.v; Verilator still parses it as SystemVerilog. ngspice exits
# 0 even when vlnggen fails: the missing .so is what fails the rule.
build/cosim/flash4_enc_cosim.so: $(RTL)
	@mkdir -p $(@D)
	rm -rf $(@D)/obj $@ && mkdir -p $(@D)/obj
	cp rtl/flash4_enc.sv $(@D)/obj/
	cp rtl/flash4_enc_cosim.sv $(@D)/obj/flash4_enc_cosim.v
	cd $(@D)/obj && ngspice vlnggen -- --top-module flash4_enc_cosim flash4_enc_cosim.v flash4_enc.sv > vlnggen.log 2>&1; \
	  test -s flash4_enc_cosim.so || { tail -30 vlnggen.log; echo "vlnggen wrote no flash4_enc_cosim.so"; exit 1; }
	cp $(@D)/obj/flash4_enc_cosim.so $@

enc-vectors: cosim
	@mkdir -p build/enc_vectors
	cd build/enc_vectors && ngspice -b ../../benches/enc_vectors.sp > run.log 2>&1; rc=$$?; \
	  grep -E '^(mismatches|checked)' run.log; \
	  test $$rc -eq 0 && grep -q '^mismatches *= *0$$' run.log || { tail -20 run.log; exit 1; }

# known-answer cases of the project's own measurement (Tian loop gain, benches/lib):
# a two-pole loop of known margin must read within 0.5 deg and 1%; a loop with no
# crossover must make the measurement fail.
test-measure:
	@mkdir -p build
	@cd tests/cases && ngspice -b tian_two_pole.sp > ../../build/tian_two_pole.log 2>&1 || { echo "tian_two_pole: ngspice failed"; exit 1; }
	@awk '/^loop_gain_dc =/{g=$$3} /^fc_mhz =/{f=$$3} /^pm_deg =/{p=$$3} END{ok=(g>6.93&&g<7.07&&f>385.9&&f<393.7&&p>43.92&&p<44.92); printf "tian_two_pole: gain %s fc %s MHz pm %s deg (expected 7, 389.8, 44.42): %s\n", g, f, p, ok?"pass":"FAIL"; exit !ok}' build/tian_two_pole.log
	@if (cd tests/cases && ngspice -b tian_no_crossover.sp > ../../build/tian_no_crossover.log 2>&1); then echo "tian_no_crossover: measurement did not fail: FAIL"; exit 1; else echo "tian_no_crossover: measurement failed as it must: pass"; fi

# known-answer cases of the tail-margin knee (benches/lib/knee.inc): a square-law device
# with channel-length modulation reads its Vdsat less lambda Vdsat^2 / (2 (1 + lambda
# Vdsat)) within 1 mV and follows a 50 mV shift of Vdsat; a device with no knee in the
# sweep must leave the knee unmeasured; az_op's replica must be the preamp's M3.
test-knee: build/xschem/preamp.spice
	@mkdir -p build
	@cd tests/cases && ngspice -b knee_square_law.sp > ../../build/knee_square_law.log 2>&1 || { echo "knee_square_law: ngspice failed"; exit 1; }
	@awk '/^knee_v = /{k=$$3} /^knee_shifted_v = /{s=$$3} END{d=1000*(s-k); ok=(k>0.19423&&k<0.19623&&s>0.24163&&s<0.24363&&d>46.9&&d<47.9); printf "knee_square_law: knee %s V, shifted %s V, shift %.2f mV (expected 0.19523, 0.24263, 47.40): %s\n", k, s, d, ok?"pass":"FAIL"; exit !ok}' build/knee_square_law.log
	@cd tests/cases && ngspice -b knee_none.sp > ../../build/knee_none.log 2>&1 || { echo "knee_none: ngspice failed"; exit 1; }
	@if grep -q '^No. of Data Rows : 351' build/knee_none.log && grep -q '^knee: .*no knee in the sweep' build/knee_none.log && ! grep -q '^knee_v *=' build/knee_none.log; \
	  then echo "knee_none: knee refused, as it must be: pass"; else echo "knee_none: sweep not run or a knee read: FAIL"; exit 1; fi
	@m3=$$(awk '$$1 == "XM3" {$$1 = $$2 = $$3 = $$4 = $$5 = ""; print}' build/xschem/preamp.spice); \
	  replica=$$(awk '$$1 == "XMknee" {$$1 = $$2 = $$3 = $$4 = $$5 = ""; print}' benches/az_op.sp); \
	  if [ -n "$$m3" ] && [ "$$m3" = "$$replica" ]; then echo "az_op replica is the preamp's M3: pass"; \
	  else echo "az_op replica ($$replica) is not the preamp's M3 ($$m3): FAIL"; exit 1; fi

bench: netlists cosim
	signoff sim signoff/flash.toml $(B) --corner $(C)

# the project's own tests; the tcltest suite (measurement code, fit, flow reports) runs
# last, so the output ends in its count of passed and failed tests
test: netlists cosim enc-vectors test-measure test-knee
	tclsh tests/all.tcl

# signoff run, whole, on each configuration
signoff: netlists cosim layout
	signoff lock
	for f in signoff/*.toml; do case $$f in *.limits.toml) continue;; esac; \
	  signoff run $$f || exit 1; done

# what CI runs
check: test signoff

clean:
	rm -rf build

# the header above, up to its first line that is not a comment
help:
	@awk '!/^#/ {exit} {sub(/^# ?/, ""); print}' $(firstword $(MAKEFILE_LIST))

# ---- error-budget benches outside CI (signoff sim; figures from the run logs) ----
BUDGET_CORNERS := tt ss_cold ff_hot
BUDGET_JOBS ?= 2

.PHONY: budget-dev latch-offset clkgen-timing bootstrap-level ladder-settling
budget-dev: latch-offset clkgen-timing bootstrap-level ladder-settling

# 30 mismatch samples a corner of bench $(1), figure $(2). signoff sim leaves no values
# for a bench without a row, so mean and sigma come from each sample's run.log; a corner
# with fewer than 30 samples that printed the figure fails the target.
define budget-samples
	@mkdir -p build/budget
	@status=0; for c in $(BUDGET_CORNERS); do \
	  out=build/budget/$(1)_$$c; \
	  signoff sim signoff/flash.toml $(1) --corner $$c --samples 30 -j $(BUDGET_JOBS) --out $$out > $$out.log 2>&1; \
	  awk -v corner=$$c -v out=$$out -v f=$(2) '$$1 == f && $$2 == "=" && !(FILENAME in seen) {seen[FILENAME] = 1; n++; s += $$3; ss += $$3*$$3} \
	    END {m = n ? s/n : 0; v = n > 1 ? (ss - n*m*m)/(n - 1) : 0; if (v < 0) v = 0; \
	      printf "$(1) %s: %d samples, mean %.3f mV, sigma %.3f mV (%s)%s\n", corner, n, m, sqrt(v), out, n < 30 ? ": FAIL, 30 needed" : ""; exit n < 30}' \
	    /dev/null $$(find $$out/spec/$(1) -path "*/$${c}_sample_*/run.log" 2>/dev/null) || status=1; \
	done; exit $$status
endef

latch-offset: netlists
	$(call budget-samples,latch_offset,latch_offset_mv)

# one run a corner; each figure named in $(2) must be in the run's log
define budget-run
	@mkdir -p build/budget
	@status=0; for c in $(BUDGET_CORNERS); do \
	  out=build/budget/$(1)_$$c; log=$$out/spec/$(1)/$$c/run.log; \
	  signoff sim signoff/flash.toml $(1) --corner $$c --out $$out > $$out.log 2>&1 || status=1; \
	  for f in $(2); do \
	    v=$$(awk -v f=$$f '$$1 == f && $$2 == "=" {v = $$3} END {print v}' $$log 2>/dev/null); \
	    if [ -n "$$v" ]; then echo "$(1) $$c: $$f = $$v ($$out)"; \
	    else echo "$(1) $$c: $$f not printed, see $$out.log: FAIL"; status=1; fi; \
	  done; \
	done; exit $$status
endef

clkgen-timing: netlists
	$(call budget-run,clkgen_timing,aze_lead_ps gap_ps cmp_to_lat_ps lat_width_ps lat_to_az_ps clkd_skew_ps)

bootstrap-level: netlists
	$(call budget-run,bootstrap_level,boot_vgs_min_mv boot_vgs_max_mv switch_gate_stress_mv)

ladder-settling: netlists
	$(call budget-run,ladder_settling,tap8_err_mv)

# Preamp and latch without auto-zero: seeds 1 to 30 are the offset bench's numbers,
# drawn on this bench's devices. A corner with fewer than 30 samples that printed
# open_mv fails the target.
.PHONY: offset-open kickback
offset-open: netlists
	$(call budget-samples,offset_open,open_mv)
	@echo "offset_open: seeds 1 to 30 as in the offset bench; the devices drawn are this bench's, not the fixture's"

kickback: netlists
	$(call budget-run,kickback,vin_mv plate_mv tap_mv)

# The budget lines: ladder mismatch, kickback, sampling instant, noise and start-up.
.PHONY: budget ladder skew noise startup
budget: ladder kickback skew noise startup

# Ladder mismatch: LADDER_SAMPLES seeds a corner of the DC ladder. Mean and sigma of each
# tap's error come from the samples' run logs; the worst tap's 3 sigma and abs(mean) +
# 3 sigma are the budget's figures. A tap with fewer samples than asked fails the target.
LADDER_SAMPLES ?= 100
ladder: netlists
	@mkdir -p build/budget
	@status=0; for c in $(BUDGET_CORNERS); do \
	  out=build/budget/ladder_$$c; \
	  signoff sim signoff/flash.toml ladder --corner $$c --samples $(LADDER_SAMPLES) -j $(BUDGET_JOBS) --out $$out > $$out.log 2>&1; \
	  awk -v corner=$$c -v out=$$out -v want=$(LADDER_SAMPLES) \
	    '$$1 ~ /^tap_mv_[0-9]+$$/ && $$2 == "=" && !((FILENAME, $$1) in seen) {seen[FILENAME, $$1] = 1; \
	      k = substr($$1, 8) + 0; n[k]++; s[k] += $$3; ss[k] += $$3*$$3} \
	    END {short = 0; w3 = 0; wt = 0; for (k = 1; k <= 15; k++) { if (n[k] < want) short = 1; \
	        m = n[k] ? s[k]/n[k] : 0; v = n[k] > 1 ? (ss[k] - n[k]*m*m)/(n[k] - 1) : 0; if (v < 0) v = 0; \
	        t = 3*sqrt(v); if (t > w3) {w3 = t; k3 = k}; if (abs(m) + t > wt) {wt = abs(m) + t; kt = k; mt = m; st = sqrt(v)} } \
	      printf "ladder %s: %d samples, worst 3 sigma %.3f mV at tap %d; worst abs(mean) + 3 sigma %.3f mV at tap %d (mean %.3f, sigma %.3f) (%s)%s\n", \
	        corner, n[8], w3, k3, wt, kt, mt, st, out, short ? ": FAIL, samples missing" : ""; exit short} \
	    function abs(x) {return x < 0 ? -x : x}' \
	    /dev/null $$(find $$out/spec/ladder -path "*/$${c}_sample_*/run.log" 2>/dev/null) || status=1; \
	done; exit $$status

# sampling instant at ss_cold alone, as the budget states it
skew: BUDGET_CORNERS := ss_cold
skew: netlists
	$(call budget-run,skew,between_ps over_vin_ps at_tap_ps tau_min_ps tau_max_ps tau_plate_min_ps tau_plate_max_ps)

# rppd must make noise: its density within 10% of 4kTR at every corner
noise: netlists
	$(call budget-run,noise,noise_mv v_pre_uv vin_pre_uv ktc_uv alpha gain rppd_noise_ratio)
	@for c in $(BUDGET_CORNERS); do \
	  awk -v c=$$c '$$1 == "rppd_noise_ratio" && $$2 == "=" {r = $$3} \
	    END {ok = (r > 0.9 && r < 1.1); printf "noise %s: rppd noise against 4kTR %s%s\n", c, r, ok ? "" : ": FAIL, rppd noiseless or wrong"; exit !ok}' \
	    build/budget/noise_$$c/spec/noise/$$c/run.log || exit 1; done

# Start-up runs all corners in one signoff sim, BUDGET_JOBS at a time.
startup: netlists cosim
	@mkdir -p build/budget
	@out=build/budget/startup; status=0; \
	signoff sim signoff/flash.toml startup --corner $(call commas,$(BUDGET_CORNERS)) -j $(BUDGET_JOBS) --out $$out > $$out.log 2>&1 || status=1; \
	for c in $(BUDGET_CORNERS); do log=$$out/spec/startup/$$c/run.log; \
	  for f in startup_cycles first_right codes_right; do \
	    v=$$(awk -v f=$$f '$$1 == f && $$2 == "=" {v = $$3} END {print v}' $$log 2>/dev/null); \
	    if [ -n "$$v" ]; then echo "startup $$c: $$f = $$v ($$out)"; \
	    else echo "startup $$c: $$f not printed, see $$out.log: FAIL"; status=1; fi; \
	  done; \
	done; exit $$status

# ---- crossings outside CI (signoff/crossings/crossings.toml: its own corners, no rows) ----
# The blocks' shortest benches once at each crossing corner; then the slice's overdrive
# and offset with the slice under test at taps 1, 8 and 15, at the crossing and locked
# corners, in one signoff sim so that all taps see the same netlists. Every figure that
# CROSS_FIGURES names for a bench must be in each of its run logs.
CROSS_CONFIG  := signoff/crossings/crossings.toml
CROSS_CORNERS := ss_hot_bcs ff_hot_low ff_cold sf_low fs_low ff_hot_wcs ss_cold_bcs
CROSS_LOCKED  := tt ss_cold ff_hot
CROSS_BLOCKS  := az_op az_loop clkgen_timing bootstrap_level soa ladder_settling
CROSS_SLICE   := overdrive offset
CROSS_TAPS    := 1 8 15
CROSS_JOBS ?= 3
empty :=
space := $(empty) $(empty)
comma := ,
rparen := )
commas = $(subst $(space),$(comma),$(strip $(1)))

# figures that each crossing bench must print (in its run.log, or in its post.log for a
# bench with a post script: soa's devices_flagged comes from tcl/soa.tcl)
CROSS_FIGURES_az_op           := gain tail_margin_mv alpha settle_mv latch_cm_v
CROSS_FIGURES_az_loop         := pm_deg loop_gain_dc fc_mhz
CROSS_FIGURES_overdrive       := wrong_decisions od_pos_mv od_neg_mv
CROSS_FIGURES_offset          := residual_mv bracket_mv unresolved late
CROSS_FIGURES_clkgen_timing   := aze_lead_ps gap_ps cmp_to_lat_ps lat_width_ps
CROSS_FIGURES_bootstrap_level := boot_vgs_min_mv boot_vgs_max_mv switch_gate_stress_mv
CROSS_FIGURES_ladder_settling := tap8_err_mv
CROSS_FIGURES_soa             := devices_flagged vgate_max_mv

.PHONY: crossings
crossings: netlists
	@mkdir -p build/crossings
	@status=0; \
	signoff sim $(CROSS_CONFIG) $(CROSS_BLOCKS) --corner $(call commas,$(CROSS_CORNERS)) \
	  -j $(CROSS_JOBS) --out build/crossings/blocks > build/crossings/blocks.log 2>&1 || status=1; \
	signoff sim $(CROSS_CONFIG) $(CROSS_SLICE) --corner $(call commas,$(CROSS_CORNERS) $(CROSS_LOCKED)) \
	  --at tap=$(call commas,$(CROSS_TAPS)) -j $(CROSS_JOBS) --out build/crossings/slice > build/crossings/slice.log 2>&1 || status=1; \
	for b in $(CROSS_BLOCKS) $(CROSS_SLICE); do \
	  case $$b in $(foreach b,$(CROSS_BLOCKS) $(CROSS_SLICE),$(b)$(rparen) figures="$(CROSS_FIGURES_$(b))";;) esac; \
	  logs=$$(ls build/crossings/blocks/spec/$$b/*/run.log build/crossings/slice/spec/$$b/*/run.log 2>/dev/null); \
	  expect=$(words $(CROSS_CORNERS)); \
	  case $$b in $(subst $(space),|,$(CROSS_SLICE))) expect=$(words $(foreach t,$(CROSS_TAPS),$(CROSS_CORNERS) $(CROSS_LOCKED)));; esac; \
	  [ $$(echo $$logs | wc -w) -eq $$expect ] || { echo "$$b: $$(echo $$logs | wc -w) run logs of $$expect: FAIL"; status=1; }; \
	  for log in $$logs; do \
	    c=$$(basename $$(dirname $$log)); \
	    awk -v b=$$b -v c=$$c -v figs="$$figures" -v file=$$log 'BEGIN {n = split(figs, f, " ")} $$2 == "=" {v[$$1] = $$3} \
	      END {line = b " " c ":"; for (i = 1; i <= n; i++) {if (!(f[i] in v)) {print line " " f[i] " not printed, see " file ": FAIL"; exit 1} \
	        line = line (i > 1 ? "," : "") " " f[i] " = " v[f[i]]}; print line}' \
	      $$log $$(ls $$(dirname $$log)/post.log 2>/dev/null) || status=1; \
	  done; \
	done; exit $$status

# ---- model, logic, flow and the datasheet's runs (outside CI; results recorded) ----
.PHONY: offset agree-tt agree-fine sndr-sweep flow logic plots

# the commit that a run starts from, kept beside its folder (signoff sim empties the
# folder) for the datasheet's plots
stamp = mkdir -p build/budget && { git rev-parse --short HEAD | tr -d '\n'; git diff --quiet HEAD || printf ' with uncommitted changes'; echo; } > $(1).commit

# the residual offset on the schematic slice, 30 seeds a corner
offset: netlists
	@for c in $(BUDGET_CORNERS); do $(call stamp,build/budget/offset_$$c); done
	$(call budget-samples,offset,residual_mv)

# the agree bench at tt, kept for the datasheet's transfer curve and phase plot
agree-tt: netlists cosim
	@$(call stamp,build/budget/agree_tt)
	signoff sim signoff/flash.toml agree --corner tt --out build/budget/agree_tt

# Each transistor edge in a window of 1/64 LSB a conversion about its edge on agree's
# coarse ramp, against the model's ramp of 1/64 LSB; one corner at a time (three ngspice
# runs at once in each). A corner whose log lacks either figure fails the target.
agree-fine: netlists cosim
	@mkdir -p build/budget
	@status=0; for c in $(BUDGET_CORNERS); do \
	  out=build/budget/agree_fine_$$c; log=$$out/spec/agree_fine/$$c/command.log; \
	  $(call stamp,$$out); \
	  signoff sim signoff/flash.toml agree_fine --corner $$c --out $$out > $$out.log 2>&1 || status=1; \
	  grep -h '^agree_fine:' $$log 2>/dev/null; \
	  for f in max_edge_err_fine_lsb ramp_step_fine_lsb edge_band_fine_lsb; do \
	    v=$$(awk -v f=$$f '$$1 == f && $$2 == "=" {v = $$3} END {print v}' $$log 2>/dev/null); \
	    if [ -n "$$v" ]; then echo "agree_fine $$c: $$f = $$v ($$out)"; \
	    else echo "agree_fine $$c: $$f not printed, see $$out.log: FAIL"; status=1; fi; \
	  done; \
	done; exit $$status

sndr-sweep: netlists
	@mkdir -p build/budget
	@status=0; for c in $(BUDGET_CORNERS); do \
	  $(call stamp,build/budget/sndr_sweep_$$c); \
	  signoff sim signoff/flash.toml sndr_sweep --corner $$c --out build/budget/sndr_sweep_$$c \
	    > build/budget/sndr_sweep_$$c.log 2>&1 || status=1; \
	  grep -h '^sweep:' build/budget/sndr_sweep_$$c/spec/sndr_sweep/$$c/command.log || status=1; \
	done; exit $$status

flow:
	tclsh flow/run.tcl build/flow

logic:
	tclsh tests/logic/logic.tcl build/logic

# the datasheet's plots from the runs above
plots:
	tclsh tcl/results.tcl build/results
	tclsh tcl/plots.tcl build/results doc
