.PHONY: test-stress
test: test-stress

test-stress:
	@tclsh tests/stress/run_tests.tcl
