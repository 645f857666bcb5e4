CONFIG = signoff/eucaph.toml

.PHONY: tran test signoff pytest pending trimdac offset-budget layout layout-png crossings datasheet

# the section's transient at typical, printing its figures; every bench that
# holds the core simulates its extraction, so the layout comes first
tran: layout
	signoff sim $(CONFIG) tran --corner tt_1v80_27C

test: pending signoff pytest

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

# each drawn block alone (drc, lvs, its own row), the macro (drc, lvs, its
# abstract and the all-pass), then the section on the macro's extraction
signoff: layout
	signoff run signoff/eucaph_core.toml
	signoff run signoff/eucaph_bias.toml
	signoff run signoff/eucaph_trimdac.toml
	signoff run signoff/eucaph_macro.toml
	signoff run $(CONFIG)

pytest:
	python3 -m pytest -q tests

# generated netlist of the trim dac
trimdac:
	python3 circuit/gen_trimdac.py

# raw offset at iout, device by device of the schematic, at typical
offset-budget: layout
	signoff sim $(CONFIG) offset_budget --corner tt_1v80_27C --samples 0 -j 1 --schematic

PDK_ROOT ?= /opt/pdk

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# one drawn cell, build/layout/CELL.gds from layout/CELL.tcl, its log beside it
define draw
	rm -f build/layout/$(1).gds
	$(MAGIC) layout/$(1).tcl > build/layout/$(1).log 2>&1
	test -s build/layout/$(1).gds || { tail -20 build/layout/$(1).log; exit 1; }
	grep "^area" build/layout/$(1).log
endef

# drawn blocks in build/layout
layout:
	mkdir -p build/layout
	$(call draw,eucaph_core)
	$(call draw,eucaph_bias)
	$(call draw,eucaph_trimdac)
	$(call draw,eucaph)

# pictures of the drawn core and of the whole macro for the documents
layout-png: layout
	klayout -zz -rd gds=build/layout/eucaph_core.gds -rd png=doc/layout.png -r layout/layout_png.py
	klayout -zz -rd gds=build/layout/eucaph.gds -rd png=doc/layout_macro.png -r layout/layout_png.py

# shortest benches at the crossings of the ranges, outside CI
crossings: layout
	python3 benches/crossings.py -j $(JOBS)

JOBS ?= 2

# plots of the datasheet in doc/, from their own runs in build/datasheet
datasheet: layout-png
	python3 doc/plots.py -j $(JOBS)
