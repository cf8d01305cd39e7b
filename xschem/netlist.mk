# ------------------------------------------------------------------
# netlist.mk    SPICE netlists from the xschem cells
# ------------------------------------------------------------------

XSCHEM       ?= xschem
XSCHEM_RC    ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_DIR   ?= xschem
NETLIST_DIR  ?= build/netlist
DAVIT_CELLS  := davit_input davit_summing davit_output davit_bias davit_trim
DAVIT_SPICE  := $(DAVIT_CELLS:%=$(NETLIST_DIR)/%.spice)

.PHONY: netlist
netlist: $(DAVIT_SPICE)

# xschem stops when ~/.xschem is missing, so it is created first. xschem comments
# out the top cell's .subckt and .ends, which are restored so that ngspice can
# read the netlist on its own.
$(NETLIST_DIR)/%.spice: $(XSCHEM_DIR)/%.sch $(XSCHEM_DIR)/%.sym
	@mkdir -p $(HOME)/.xschem $(NETLIST_DIR)
	$(XSCHEM) -n -s -q -x --rcfile $(XSCHEM_RC) --tcl 'set undo_type memory' \
	    -o $(abspath $(NETLIST_DIR)) --netlist_filename $*.spice $<
	sed -i -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $@
