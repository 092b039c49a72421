# rtl.mk: the sequencer's build and bench, included by the top Makefile (paths from the project root).
#
#   make rtl   build/rtl/commuta_seq_cosim.vvp, the Icarus image that ngspice's d_cosim loads
#              (simulation="ivlng", sim_args=["<path>.vvp"]). The wrapper must be the only top
#              module: the ivlng VPI module takes the first top-level module's ports as the
#              cosim vector ports. Plain iverilog output, no extra flags: ngspice's ivlng.so
#              loads libvvp.so and ivlng.vpi from /usr/local/lib/ngspice at run time (run with
#              Icarus 13 and that libvvp.so; the two should come from the same Icarus release).
#   make seq   the self-checking Icarus bench and the reset test (benches/seq.sh), printing
#              failures = N and reset_x = N.
# Include it after the top Makefile's default target: its first target (rtl) would otherwise
# become the default goal.

IVERILOG ?= iverilog
RTL_SEQ_SRC := rtl/commuta_seq.sv rtl/commuta_seq_cosim.sv
RTL_SEQ_VVP := build/rtl/commuta_seq_cosim.vvp

.PHONY: rtl seq

rtl: $(RTL_SEQ_VVP)

$(RTL_SEQ_VVP): $(RTL_SEQ_SRC) rtl/rtl.mk
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s commuta_seq_cosim -o $@ $(RTL_SEQ_SRC)

seq:
	bash benches/seq.sh
