# Sequencer, its flow and its gate-level netlist

.PHONY: seq-netlist seq-gates

SEQ_FLOW := build/seq_flow
SEQ_GATES := build/seq_gates
SEQ_NETLIST := $(SEQ_FLOW)/results/sky130hd/iritia_seq/base/6_final.v

# The flow from the RTL, then the channel's netlist from its final netlist, then
# the check of that netlist on transistors.
seq-netlist:
	rm -rf $(SEQ_FLOW)
	flow/run.sh $(SEQ_FLOW)
	python3 tools/seq_spice.py $(SEQ_NETLIST) -o cells/iritia_seq.spice
	$(MAKE) seq-gates

# Reset, first wake and power-down of cells/iritia_seq.spice at tt, with the
# counts of the RTL.
seq-gates:
	mkdir -p $(SEQ_GATES)
	sed -n 's/^ *parameter int \([A-Z]*\)_CYCLES *= *\([0-9]*\).*/.param \L\1\E_cycles = \2/p' rtl/iritia_seq.sv > $(SEQ_GATES)/seq_counts.inc
	test $$(wc -l < $(SEQ_GATES)/seq_counts.inc) -eq 3
	cp benches/logic/gates.sp $(SEQ_GATES)/
	cd $(SEQ_GATES) && ROOT=$(CURDIR) ngspice -b gates.sp > gates.log 2>&1
	grep -v "Reference value" $(SEQ_GATES)/gates.log | grep -E "FAIL|_us =|^failures"
	grep -qE "^failures += +0(\.0+e\+00)?$$" $(SEQ_GATES)/gates.log
