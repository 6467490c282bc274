current_design donq_ctrl

# CLOCKS
set ref_period 10.0
set fb_period  [expr {1000.0 / 120.0}]

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name fb_clk  -period $fb_period  [get_ports fb_clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# PORT GROUPS
set bus_inputs     [get_ports {addr[*] wdata[*] wen}]
set monitor_inputs [get_ports {mon_lo mon_hi duty_q[*]}]
set async_inputs   [get_ports {rst_n iq_q}]
set bus_outputs    [get_ports {rdata[*] lock cal_done cal_fail busy iq_lead}]
set analog_outputs [get_ports {band[*] cpsel[*] trim0[*] trim90[*] trim180[*] trim270[*]
                               vco_en div_rstb hold holdb pump_en mon_clk duty_clk}]

# ELECTRICAL
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# BUS AND STATUS
set_input_delay  -clock ref_clk -max [expr {0.3 * $ref_period}] $bus_inputs
set_input_delay  -clock ref_clk -min 1.0 $bus_inputs
set_output_delay -clock ref_clk -max [expr {0.3 * $ref_period}] $bus_outputs
set_output_delay -clock ref_clk -min 0.0 $bus_outputs

# ANALOG CONTROLS AND MONITORS
# The comparators are strobed by mon_clk or duty_clk. The duty comparators are read one ref_clk
# cycle later and the vctrl monitors two, so one cycle is kept for all of them, which is stricter
# than the monitors need.
set_input_delay  -clock ref_clk -max [expr {0.4 * $ref_period}] $monitor_inputs
set_input_delay  -clock ref_clk -min 0.5 $monitor_inputs
set_output_delay -clock ref_clk -max [expr {0.2 * $ref_period}] $analog_outputs
set_output_delay -clock ref_clk -min 0.0 $analog_outputs

# CROSSINGS
# The Gray count reaches the reference domain through a two-stage synchroniser. Its bits keep a
# bound of half an fb_clk period, so a read sees one count or the next, and have no hold check.
set_max_delay -ignore_clock_latency [expr {0.5 * $fb_period}] -from [get_clocks fb_clk] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb_clk] -to [get_clocks ref_clk]

# The reset pin and iq_q enter two-stage synchronisers and keep a bound of half a reference period.
set_input_delay -clock ref_clk 0.0 $async_inputs
set_max_delay [expr {0.5 * $ref_period}] -from $async_inputs
set_false_path -hold -from $async_inputs
