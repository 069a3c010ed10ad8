# ---------------------------------------------------------------------------------------------
# Makefile   cocotb runs of the loop logic under Icarus
# ---------------------------------------------------------------------------------------------
# make            every module's cases
# make top        one module's cases (tdc_decode, fine_distribute, phase_detect, loop_filter,
#                 reset, top)
# pytest tests/logic runs the same cases one by one.

# the cases import model.plant and tests/logic/reference.py from the repository root
export PYTHONPATH := $(abspath ../..)$(if $(PYTHONPATH),:$(PYTHONPATH))

SIM           ?= icarus
TOPLEVEL_LANG ?= verilog
RTL_DIR       := $(abspath ../../rtl)
CORE_SOURCES  := tolringclock_logic.sv registers.sv startup.sv lock_monitor.sv reference_watch.sv \
                 tdc_decode.sv phase_detect.sv loop_filter.sv fine_distribute.sv

ifeq ($(COCOTB_TOPLEVEL),)

MODULES := tdc_decode fine_distribute phase_detect loop_filter reset top

all: $(MODULES)

tdc_decode fine_distribute phase_detect:
	$(MAKE) COCOTB_TOPLEVEL=$@ COCOTB_TEST_MODULES=tb_$@ SOURCES="$@.sv" \
	        SIM_BUILD=sim_build/$@ COCOTB_RESULTS_FILE=sim_build/$@/results.xml

loop_filter:
	$(MAKE) COCOTB_TOPLEVEL=$@ COCOTB_TEST_MODULES=tb_$@ SOURCES="$@.sv fine_distribute.sv" \
	        SIM_BUILD=sim_build/$@ COCOTB_RESULTS_FILE=sim_build/$@/results.xml

reset:
	$(MAKE) COCOTB_TOPLEVEL=tolringclock_logic COCOTB_TEST_MODULES=tb_reset SOURCES="$(CORE_SOURCES)" \
	        SIM_BUILD=sim_build/reset COCOTB_RESULTS_FILE=sim_build/reset/results.xml

# the closed-loop cases import model.plant from the repository root
top:
	PYTHONPATH=$(abspath ../..):$$PYTHONPATH $(MAKE) COCOTB_TOPLEVEL=tolringclock_logic \
	        COCOTB_TEST_MODULES=tb_top SOURCES="$(CORE_SOURCES)" COCOTB_HDL_TIMEUNIT=1ns \
	        SIM_BUILD=sim_build/top COCOTB_RESULTS_FILE=sim_build/top/results.xml

clean::
	rm -rf sim_build

.PHONY: all clean $(MODULES)

else

VERILOG_SOURCES         = $(addprefix $(RTL_DIR)/,$(SOURCES))
COCOTB_HDL_TIMEUNIT     = 1ns
COCOTB_HDL_TIMEPRECISION = 1ps
COCOTB_RANDOM_SEED     ?= 1

include $(shell cocotb-config --makefiles)/Makefile.sim

endif
