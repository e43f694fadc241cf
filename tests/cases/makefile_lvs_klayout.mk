# Test case for tests/test_pending.py: a Makefile with a rule for lvs-klayout.
.PHONY: test lvs-klayout
LVS := lvs-klayout
test: lvs-klayout
lvs-klayout: layout
	@echo run the kit's LVS
