# Test case for tests/test_pending.py: lvs-klayout named only in .PHONY, a
# variable, a prerequisite and a longer target's name; has no rule for it.
.PHONY: test lvs-klayout
LVS := lvs-klayout
test: lvs-klayout
lvs-klayout-report: layout
	@echo lvs-klayout: not this one
