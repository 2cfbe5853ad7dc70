CELLS := tap_1 inv_1 einv_1 mux2i_1 dfp_1 dfn_1
CORNERS := tt_025C_1v80 ss_100C_1v60
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/fidmux.toml

SPICE := $(CELLS:%=build/spice/fidmux__%.spice)
GDS := $(CELLS:%=build/gds/fidmux__%.gds)
EXTRACTED := $(CELLS:%=build/extracted/fidmux__%.spice)

.PHONY: all views extract characterise update test unit signoff-core signoff-all clean
.DELETE_ON_ERROR:
.SECONDEXPANSION:

all: views characterise

views: $(SPICE) $(GDS)

extract: $(EXTRACTED)

build/spice/fidmux__%.spice: cells/$$*/$$*.sch cells/$$*/$$*.sym tech/netlist.sh
	tech/netlist.sh $*

# layout, GDS and LEF in one Magic run
build/gds/fidmux__%.gds build/lef/fidmux__%.lef: cells/$$*/$$*.tcl tech/template.tcl
	@mkdir -p build/log
	@rm -f build/gds/fidmux__$*.gds build/lef/fidmux__$*.lef
	echo "source cells/$*/$*.tcl; quit -noprompt" | magic -dnull -noconsole -rcfile $(MAGICRC) > build/log/magic_$*.txt 2>&1
	@test -s build/gds/fidmux__$*.gds && test -s build/lef/fidmux__$*.lef

build/extracted/fidmux__%.spice: build/gds/fidmux__%.gds build/spice/fidmux__%.spice build/lef/fidmux__%.lef
	signoff extract $(CONFIG) fidmux__$*

include char/char.mk

characterise: char

# copy rebuilt views over the committed ones
update: all
	cp build/lef/fidmux__*.lef lef/
	cp build/lib/fidmux__*.lib lib/
	cp build/verilog/fidmux__*.v verilog/

unit:
	tclsh tests/all.tcl

signoff-core: all
	signoff run $(CONFIG) -D set=core --only drawn,models

signoff-all: all
	signoff run $(CONFIG) -D set=all

STAGE = start=$$(date +%s); $(MAKE) --no-print-directory $(1); status=$$?; \
	echo "stage $(1): $$(( $$(date +%s) - start )) s"; test $$status -eq 0

test:
	@$(call STAGE,views)
	@$(call STAGE,extract)
	@$(call STAGE,characterise)
	@$(call STAGE,unit)
	@$(call STAGE,signoff-core)
	@$(call STAGE,signoff-all)

clean:
	rm -rf build
