TCLSH ?= tclsh
IVERILOG ?= iverilog
SIGNOFF ?= signoff

# a DC run of the core peaks near 3.6 GB and a trim sequence near 3.1 GB, so seven
# fill most of the 24 GB, with the swap that .ci/run adds as a margin: the six
# sequences start in one wave and the seventh slot works through the short benches
# meanwhile
JOBS ?= 7

# every run of the core holds about 3 GB of device models, which it reads at each Newton
# iteration, so glibc's malloc asks for transparent huge pages to cut the TLB misses
# (four clocks of a trim sequence took 6 % less time and its first operating point 13 %
# less, beside eight other runs, in the same timepoints and iterations)
export GLIBC_TUNABLES := glibc.malloc.hugetlb=1

# the crossing on which the whole trim sequence is run after the block benches: the one
# where a block missed a limit in the recorded block runs (settling at ff_high_hot)
CROSSING ?= ff_high_hot

BUILD := build
RTL := rtl/kautrim_ctrl.sv rtl/kautrim_ctrl_cosim.sv

.PHONY: all rtl model netlists test signoff check sequence crossings clean

all: rtl netlists model

rtl: $(BUILD)/rtl/kautrim_ctrl.vvp

model: $(BUILD)/model/kautrim.osdi

$(BUILD)/model/kautrim.osdi: model/kautrim.va
	mkdir -p $(BUILD)/model
	openvaf $< -o $@

$(BUILD)/rtl/kautrim_ctrl.vvp: $(RTL)
	mkdir -p $(BUILD)/rtl
	$(IVERILOG) -g2012 -o $@ -s kautrim_ctrl_cosim $(RTL)

# committed generated files must equal fresh ones
netlists: $(BUILD)/spice/kautrim_array.spice $(BUILD)/benches/function.sp
	cmp $(BUILD)/spice/kautrim_array.spice spice/kautrim_array.spice
	cmp $(BUILD)/benches/function.sp benches/function.sp

$(BUILD)/spice/kautrim_array.spice: tcl/gen_array.tcl
	mkdir -p $(BUILD)/spice
	$(TCLSH) tcl/gen_array.tcl $@

$(BUILD)/benches/function.sp: benches/gen_function.tcl
	mkdir -p $(BUILD)/benches
	$(TCLSH) benches/gen_function.tcl $@

test:
	$(TCLSH) tests/all.tcl

# the drawn array's own configuration runs beside the macro's, and both verdicts count
signoff: all
	mkdir -p $(BUILD)
	$(SIGNOFF) run -j 1 signoff/kautrim_array.toml > $(BUILD)/kautrim_array.log 2>&1 & array=$$!; \
	$(SIGNOFF) run -j $(JOBS) signoff/kautrim.toml; macro=$$?; \
	wait $$array; array_status=$$?; \
	cat $(BUILD)/kautrim_array.log; \
	test $$macro -eq 0 -a $$array_status -eq 0

check: test signoff

# the production trim of the whole macro at one corner. signoff sim draws mismatch in two
# samples at the least, so samples 1 and 2 run side by side, and SAMPLES asks for more, two at a time. It
# prints every figure of the bench, and its verdict on the rows does not decide this job:
# the job passes when each sample's own trim wrote a fuse map
SAMPLES ?= 2
CORNER ?= tt
sequence: all
	$(SIGNOFF) sim signoff/kautrim.toml trim_sequence --corner $(CORNER) --samples $(SAMPLES) \
		-j 2 --out $(BUILD)/sequence || true
	$(TCLSH) tcl/sequence_result.tcl $(BUILD)/sequence/spec/trim_sequence

# outside CI: each block's shortest bench at the crossings, then the whole sequence at one of them
crossings: all
	$(SIGNOFF) sim crossings/kautrim_crossings.toml unit_match trim_cell compliance settle gain_trim bias_loop \
		comparator_offset -j $(JOBS) --out $(BUILD)/crossings/blocks
	$(SIGNOFF) sim crossings/kautrim_crossings.toml trim_sequence --corner $(CROSSING) \
		--out $(BUILD)/crossings/sequence

# outside CI: the model's trim records of every fitted corner in doc/records, about half a
# minute a corner; RECORDS_PARAMETERS, RECORDS_OUT and RECORDS_WORK point a trial elsewhere
RECORDS_PARAMETERS ?= $(wildcard doc/records/model_parameters_*.txt)
RECORDS_OUT ?= doc/records
RECORDS_WORK ?= $(BUILD)/records

.PHONY: records
records: model
	@test -n "$(RECORDS_PARAMETERS)" || { echo "records: no doc/records/model_parameters_*.txt to run"; exit 1; }
	for parameters in $(RECORDS_PARAMETERS); do \
		$(TCLSH) benches/model_records.tcl -parameters $$parameters -out $(RECORDS_OUT) -work $(RECORDS_WORK) || exit 1; \
	done

# outside CI: the datasheet's plots in doc/plots, from doc/records with a model_agree run folder
# and from a settle and a trim_sequence run folder, for example
# make plots SETTLE_RUN=build/runs/spec/settle/tt RUN_NAME="whole CI run of 03:40 on 2026-12-23, commit abc1234";
# each plot names its bench, corner and sample and RUN_NAME, never the folder.
# POWER_RUNS is the spec/power_code folder of a power-runs run
PLOT_CORNER ?= tt
POWER_CODES ?= 0,1,63,64,128,192,256,320,384,448,512,576,640,704,768,832,896,960,1023

.PHONY: plots power-runs
plots:
	$(TCLSH) doc/plots.tcl -corner $(PLOT_CORNER) $(if $(AGREE_RUN),-records doc/records -agree $(AGREE_RUN)) \
		$(if $(SETTLE_RUN),-settle $(SETTLE_RUN)) $(if $(SEQUENCE_RUN),-sequence $(SEQUENCE_RUN)) \
		$(if $(POWER_RUNS),-power $(POWER_RUNS)) $(if $(RUN_NAME),-run "$(RUN_NAME)")

# outside CI: the output's settling at full scale after a supply ramp, at each corner
.PHONY: power-up
power-up: all
	$(SIGNOFF) sim records/kautrim_records.toml powerup --corner tt,ss,ff -j 3 --out $(BUILD)/records/powerup

# outside CI: supply power at each of POWER_CODES, one run a code
power-runs: all
	$(SIGNOFF) sim records/kautrim_records.toml power_code --corner $(PLOT_CORNER) --at code=$(POWER_CODES) \
		-j $(JOBS) --out $(BUILD)/records/power

# outside CI: the drawn array with wire resistance, extracted through signoff (several
# minutes of Magic), and the drop of its source plane at full scale in doc/records
WIRE := $(BUILD)/wire

.PHONY: wire-resistance
wire-resistance: $(WIRE)/kautrim_array.spice $(BUILD)/extracted/kautrim_array.spice
	$(TCLSH) benches/array_wire.tcl -wire $(WIRE) -plain $(BUILD)/extracted/kautrim_array.spice \
		-out doc/records/array_wire_tt.txt

$(WIRE)/kautrim_array.spice: $(BUILD)/layout/kautrim_array.gds records/kautrim_wire.toml
	rm -rf $(WIRE)
	mkdir -p $(WIRE)
	$(TCLSH) tcl/host_speed.tcl $(WIRE)/host_speed > $(WIRE)/host_speed.txt
	date '+started = %Y-%m-%d %H:%M:%S' > $(WIRE)/extraction.txt
	/usr/bin/time -a -o $(WIRE)/extraction.txt -f 'user_s = %U\nsystem_s = %S\nwall_s = %e' \
		$(SIGNOFF) extract records/kautrim_wire.toml kautrim_array --out $(WIRE)/signoff --to $(WIRE)

clean:
	rm -rf $(BUILD)

include layout/layout.mk
