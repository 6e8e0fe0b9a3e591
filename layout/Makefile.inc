MAGIC ?= magic
MAGIC_RC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DAC_ARRAY_GDS := build/layout/dac_array.gds

.PHONY: layout

layout: $(DAC_ARRAY_GDS)

# magic exits 0 even when the script stops early, so the gds itself is checked
$(DAC_ARRAY_GDS): layout/dac_array.tcl
	mkdir -p $(@D)
	rm -rf $@ $(@D)/devices
	$(MAGIC) -dnull -noconsole -rcfile $(MAGIC_RC) layout/dac_array.tcl < /dev/null > $(@D)/dac_array.log 2>&1 || true
	test -s $@ || { tail -n 20 $(@D)/dac_array.log; exit 1; }
