CONFIG = signoff/eucaph.toml

.PHONY: tran test signoff pytest pending trimdac offset-budget

# the section's transient at typical, printing its figures
tran:
	signoff sim $(CONFIG) tran --corner tt_1v80_27C

test: pending signoff pytest

pending:
	@echo "open items (signoff/pending):"
	@cat signoff/pending

signoff:
	signoff run $(CONFIG)

pytest:
	python3 -m pytest -q tests

# generated netlist of the trim dac
trimdac:
	python3 circuit/gen_trimdac.py

# raw offset at iout, device by device, at typical
offset-budget:
	signoff sim $(CONFIG) offset_budget --corner tt_1v80_27C --samples 0 -j 1
