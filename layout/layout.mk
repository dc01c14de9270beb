LAYOUT_GDS := build/layout/lna_core.gds
MAGIC_RC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-plot

layout: $(LAYOUT_GDS)

# Magic exits with 0 after an error in the script, hence the test for the GDS.
$(LAYOUT_GDS): layout/lna_core.tcl
	mkdir -p $(dir $@)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGIC_RC) layout/lna_core.tcl < /dev/null > $(dir $@)magic.log 2>&1
	test -s $@ || { tail -20 $(dir $@)magic.log; exit 1; }

# KLayout runs the script with its own Python, because the project's environment has no klayout.
doc/lna_core_layout.png: $(LAYOUT_GDS) layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py -rd gds=$(LAYOUT_GDS) -rd png=$@

layout-plot: doc/lna_core_layout.png
