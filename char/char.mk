# Included by the top Makefile, which sets CELLS (short names such as inv_1) and CORNERS.

CHAR_TYPICAL := tt_025C_1v80
CHAR_SOURCES := $(wildcard char/*.tcl)

char_tables = $(or $(shell tclsh char/char.tcl tables $(1)),$(error char: no tables for cell $(1)))

CHAR_TABLES := $(foreach cell,$(CELLS),$(addprefix $(cell)/,$(call char_tables,$(cell))))
# the flip-flops' constraint searches are the longest runs, so make starts them first
CHAR_SEARCHES := $(filter %/setup %/hold %/width,$(CHAR_TABLES))
CHAR_ORDER := $(CHAR_SEARCHES) $(filter-out $(CHAR_SEARCHES),$(CHAR_TABLES))
CHAR_LIBS := $(foreach corner,$(CORNERS),build/lib/fidmux__$(corner).lib)
CHAR_VERILOG := $(foreach cell,$(CELLS),build/verilog/fidmux__$(cell).v)

# one ngspice run for each corner, cell and table
define char_table_rule
build/char/$(1)/$(2)/$(3): build/extracted/fidmux__$(2).spice $$(CHAR_SOURCES)
	@mkdir -p $$(@D)
	tclsh char/char.tcl table $(2) $(1) $(3) $$@
endef

define char_liberty_rule
build/lib/fidmux__$(1).lib: $(addprefix build/char/$(1)/,$(CHAR_ORDER)) $(foreach cell,$(CELLS),build/lef/fidmux__$(cell).lef)
	tclsh char/char.tcl liberty $(1) $$@ $(addprefix build/char/$(1)/,$(CHAR_TABLES))
endef

$(foreach corner,$(CORNERS),$(foreach table,$(CHAR_TABLES),$(eval $(call char_table_rule,$(corner),$(patsubst %/,%,$(dir $(table))),$(notdir $(table))))))
$(foreach corner,$(CORNERS),$(eval $(call char_liberty_rule,$(corner))))

# the writer makes every module of the Liberty in one run
$(CHAR_VERILOG) &: build/lib/fidmux__$(CHAR_TYPICAL).lib char/verilog.tcl char/logic.tcl
	tclsh char/verilog.tcl $< build/verilog

.PHONY: char
char: $(CHAR_LIBS) $(CHAR_VERILOG)
