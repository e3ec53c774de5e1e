MAGIC ?= magic
KLAYOUT ?= klayout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-plot

all: layout $(BUILD)/extracted/kautrim_array_simulated.spice

layout: $(BUILD)/layout/kautrim_array.gds

$(BUILD)/layout/kautrim_array.gds: layout/kautrim_array.tcl
	mkdir -p $(BUILD)/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/kautrim_array.tcl < /dev/null > $(BUILD)/layout/magic.log 2>&1
	test -s $@

# the committed plot in doc/
layout-plot: $(BUILD)/layout/kautrim_array.gds layout/plot.py
	LAYOUT_GDS=$< LAYOUT_PNG=doc/kautrim_array.png $(KLAYOUT) -zz -r layout/plot.py

# the netlist that the macro's benches simulate: Magic's extraction through
# signoff, less its shorted dummies, with each cascode's fingers joined
$(BUILD)/extracted/kautrim_array_simulated.spice: $(BUILD)/layout/kautrim_array.gds tcl/extracted_netlist.tcl
	$(SIGNOFF) extract signoff/kautrim_array.toml kautrim_array
	$(TCLSH) tcl/extracted_netlist.tcl $(BUILD)/extracted/kautrim_array.spice $@

