# ---------------------------------------------------------------------------------------------
# estimate.tcl   OpenSTA check of the estimate netlist, slow corner, 5 % derate
# ---------------------------------------------------------------------------------------------
# sta -exit rtl/timing/estimate.tcl   (from the repository root, after estimate.ys)
# No placement and no wire load: a lower bound on each stage's delay.

read_liberty /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
read_verilog build/timing/netlist.v
link_design tolringclock_logic

create_clock -name ckr   -period 10   [get_ports ckr]
create_clock -name ckref -period 10   [get_ports ref_in]
create_clock -name ckdiv -period 13.3 [get_ports ckdiv]
set_clock_groups -asynchronous -group ckr -group ckref -group ckdiv
set_input_delay 0 -clock ckr   [get_ports {q* cnt0* cnt12*}]
set_input_delay 0 -clock ckref [get_ports {reg_*}]
set_load 0.01 [all_outputs]
set_timing_derate -late 1.05
set_timing_derate -early 0.95

report_checks -path_delay max -group_count 20 -endpoint_count 1 -format end
report_wns
report_tns
