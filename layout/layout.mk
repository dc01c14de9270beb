# Every layout/BLOCK.tcl but the shared procedures draws one block into build/layout/BLOCK.gds.
LAYOUT_BLOCKS := $(filter-out common,$(basename $(notdir $(wildcard layout/*.tcl))))
LAYOUT_GDS := $(LAYOUT_BLOCKS:%=build/layout/%.gds)
LAYOUT_PLOTS := $(LAYOUT_BLOCKS:%=doc/%_layout.png)
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-plot

layout: $(LAYOUT_GDS)

# Magic exits with 0 after an error in the script, hence the test for the GDS.
build/layout/%.gds: layout/%.tcl layout/common.tcl
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) $< < /dev/null > build/layout/$*.log 2>&1
	test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# KLayout runs the script with its own Python, because the project's environment has no klayout.
doc/%_layout.png: build/layout/%.gds layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd cell=$* -rd png=$@

layout-plot: $(LAYOUT_PLOTS)
