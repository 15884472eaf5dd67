SEQ_BUILD   := build/seq
SEQ_RTL     := rtl/witra_seq.sv
SEQ_SHELL   := rtl/witra_seq_cosim.v
SEQ_BENCH   := tests/seq/tb_witra_seq.sv
SEQ_CELLS   := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
SEQ_LIBERTY := $(SEQ_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: seq-all seq-bench seq-cosim seq-cells seq-flow

# BENCH, THEN FLOW
# The flow runs only after the bench has passed, whatever -j is given.
seq-all: seq-bench
	$(MAKE) --no-print-directory seq-flow

seq-cosim: $(SEQ_BUILD)/witra_seq_cosim.so
seq-cells: $(SEQ_BUILD)/witra_seq_cells.sp

# STANDARD-CELL FLOW
# The stock flow in build/flow, then its routing and slack figures.
seq-flow:
	flow/run.sh

# SELF-CHECKING BENCH
# The figures are the last two lines of the log. The rule fails only when the
# bench cannot run or does not print them.
seq-bench: $(SEQ_RTL) $(SEQ_BENCH)
	@mkdir -p $(SEQ_BUILD)
	iverilog -g2012 -o $(SEQ_BUILD)/tb_witra_seq.vvp $(SEQ_BENCH) $(SEQ_RTL)
	vvp -n $(SEQ_BUILD)/tb_witra_seq.vvp > $(SEQ_BUILD)/tb_witra_seq.log
	@cat $(SEQ_BUILD)/tb_witra_seq.log
	@tail -n 2 $(SEQ_BUILD)/tb_witra_seq.log | grep -cE '^(failures|unknown_outputs) = [0-9]+$$' | grep -qx 2

# CO-SIMULATION LIBRARY
# vlnggen names the library after the first .v file and reports no failure
# in its exit status, so the old library is removed first and checked after.
$(SEQ_BUILD)/witra_seq_cosim.so: $(SEQ_SHELL) $(SEQ_RTL)
	@mkdir -p $(SEQ_BUILD)
	rm -rf $@ $(SEQ_BUILD)/witra_seq_cosim_obj_dir
	cd $(SEQ_BUILD) && ngspice vlnggen -- --top-module witra_seq_cosim \
	    $(abspath $(SEQ_SHELL)) $(abspath $(SEQ_RTL)) > vlnggen.log 2>&1
	@test -f $@ || { tail -20 $(SEQ_BUILD)/vlnggen.log; exit 1; }

# STANDARD-CELL NETLIST
# Stub modules carry the ports of the kit's SPICE cells without VDD and VSS,
# so write_spice orders the pins as the subcircuits do. The supplies are then
# appended to every instance and put first on the subcircuit line. Any other
# line from write_spice (a jumper source) fails the rule.
$(SEQ_BUILD)/witra_seq_cells.sp: $(SEQ_RTL)
	@mkdir -p $(SEQ_BUILD)
	awk 'tolower($$1) == ".subckt" { \
	    printf "(* blackbox *)\nmodule %s(", $$2; \
	    for (i = 3; i <= NF - 2; i++) printf "%s%s", (i > 3 ? ", " : ""), $$i; \
	    printf ");\n"; \
	    for (i = 3; i <= NF - 2; i++) printf "  inout %s;\n", $$i; \
	    printf "endmodule\n" }' \
	    $(SEQ_CELLS)/spice/sg13g2_stdcell.spice > $(SEQ_BUILD)/stdcell_stubs.v
	TMPDIR=/tmp yosys -q -l $(SEQ_BUILD)/synth.log -p " \
	    read_slang $(SEQ_RTL); \
	    hierarchy -check -top witra_seq; \
	    synth -top witra_seq -flatten; \
	    dfflibmap -liberty $(SEQ_LIBERTY); \
	    abc -liberty $(SEQ_LIBERTY); \
	    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; \
	    setundef -zero; \
	    opt_clean -purge; \
	    stat -liberty $(SEQ_LIBERTY); \
	    write_verilog -noattr $(SEQ_BUILD)/witra_seq_cells.v"
	TMPDIR=/tmp yosys -q -p " \
	    read_verilog $(SEQ_BUILD)/stdcell_stubs.v; \
	    read_verilog $(SEQ_BUILD)/witra_seq_cells.v; \
	    hierarchy -check -top witra_seq; \
	    setattr -mod -unset top; \
	    write_spice $(SEQ_BUILD)/witra_seq_yosys.sp"
	awk '/^\.SUBCKT witra_seq / { $$1 = ".subckt"; $$2 = "witra_seq vka vss"; print; next } \
	    /^X/ { cell = $$NF; $$NF = "vka vss " cell; print; next } \
	    /^\.ENDS/ { print ".ends"; next } \
	    /^\*/ || /^ *$$/ { next } \
	    { print "unexpected line: " $$0 > "/dev/stderr"; bad = 1 } \
	    END { exit bad }' $(SEQ_BUILD)/witra_seq_yosys.sp > $@.tmp
	mv $@.tmp $@
