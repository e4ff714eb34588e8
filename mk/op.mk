# OPERATING-POINT TABLE
# at rest, then with the input common mode 30 mV below and above vcmi
PYTHON ?= python3

.PHONY: op-table
op-table: $(NETLISTS) setup
	$(PYTHON) benches/op_table.py --build build/op --doc doc/operating_point.md
	$(PYTHON) benches/op_table.py --build build/op_cm_low --doc doc/operating_point_cm_low.md --cm-offset-mv -30
	$(PYTHON) benches/op_table.py --build build/op_cm_high --doc doc/operating_point_cm_high.md --cm-offset-mv 30
