# =============================================================================
# cells/optical_sensor/netlist.mk
# Optical sensor netlist from the xschem schematic
# =============================================================================

# Only the last --tcl option takes effect, so both settings share one. xschem
# exits 0 even when a symbol is missing, so its output is checked. xschem
# writes the schematic's absolute path on line 1; sed makes it relative so
# that the netlist is the same in every checkout.
build/netlist/optical_sensor.spice: cells/optical_sensor/optical_sensor.sch cells/optical_sensor/optical_sensor.sym
	mkdir -p "$$HOME/.xschem" $(@D)
	PDK_ROOT=$(PDK_ROOT) xschem -n -s -q -x \
	    --rcfile $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc \
	    --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(@D) -N $(@F) $<
	if grep -q 'IS MISSING' $@; then rm -f $@; exit 1; fi
	sed -i '1s|^\*\* sch_path: $(CURDIR)/|** sch_path: |' $@

.PHONY: netlist-optical_sensor
netlist-optical_sensor: build/netlist/optical_sensor.spice
	cp $< cells/optical_sensor/optical_sensor.spice
