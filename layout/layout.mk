# Layout build rules
# Included by the top Makefile, which runs from the project root.

LAYOUT_BUILD := build/layout
LAYOUT_RC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# One line a drawn cell
LAYOUT_CELLS := ldo_sre ldo_erramp ldo_afb ldo_ref

.PHONY: layout $(LAYOUT_CELLS:%=layout-%)

layout: $(LAYOUT_CELLS:%=layout-%)

$(LAYOUT_CELLS:%=layout-%): layout-%: $(LAYOUT_BUILD)/%.gds

# Draw a cell with its script
# Magic can exit 0 after a failed script, so the GDS is removed first and
# must exist afterwards.
$(LAYOUT_BUILD)/%.gds: layout/%.tcl layout/primitives.tcl layout/layout.mk
	@mkdir -p $(@D)
	@rm -f $@
	@echo "layout: magic $<"
	@magic -dnull -noconsole -rcfile $(LAYOUT_RC) $< </dev/null >$(LAYOUT_BUILD)/$*.log 2>&1; \
		status=$$?; grep '^$*:' $(LAYOUT_BUILD)/$*.log; \
		if [ $$status -ne 0 ] || [ ! -s $@ ]; then \
			echo "layout: $* failed, see $(LAYOUT_BUILD)/$*.log"; \
			tail -20 $(LAYOUT_BUILD)/$*.log; rm -f $@; exit 1; \
		fi
