# hadal-flash: netlists, co-simulation library, benches and tests.
#   make netlists          xschem leaf cells -> build/xschem/NAME.spice
#   make cosim             flash4_enc_cosim.so for ngspice d_cosim (Verilator via vlnggen)
#   make enc-vectors       d_cosim deck: known thermometer vectors through the encoder
#   make bench B=staircase C=tt   one bench at one corner through signoff sim
#   make test              everything that CI runs (signoff run on each configuration)
#   make budget-dev        latch offset, clkgen timing, bootstrap level, ladder settling
#   make offset-open       preamp and latch offset without auto-zero, 30 seeds a corner
#   make kickback          VIN, C+ plate and tap 8 error at the sampling instant
SHELL    := /bin/bash
export PDK := ihp-sg13g2
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds ihp-sg13g2)
endif
export PDK_ROOT

CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
XSCHEM   := xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

B ?= staircase
C ?= tt

.PHONY: all netlists cosim enc-vectors test-measure test-knee bench test clean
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

test: netlists cosim layout enc-vectors test-measure test-knee
	signoff lock
	for f in signoff/*.toml; do case $$f in *.limits.toml) continue;; esac; \
	  signoff run $$f || exit 1; done

clean:
	rm -rf build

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
