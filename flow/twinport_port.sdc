current_design twinport_port

create_clock -name clk -period 10.0 [get_ports clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# access inputs
# they change at the falling edge ahead of the access, as every bench of the macro drives them
set_input_delay -clock clk 5.0 [get_ports {ce we addr[*] d[*]}]

# outputs within 1 ns of the clock pin
set_output_delay -clock clk -max 9.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n is released at least t_wake (50 ns) before the first clock edge, and clr_n is the
# timer's self-timed end of an access, released once go has fallen. Both are judged by the
# transistor-level benches, so neither is timed against clk here.
set_false_path -from [get_ports {rst_n clr_n}]

# access order
# go must rise no earlier than 60 ps before the last new row, column, write-enable and data
# output settles, the margin that the wordline_order bench left on the unplaced logic. As a
# hold check on go it lets the flow delay go. OpenSTA takes a data check's hold against the
# next edge of go, so the margin carries one period.
set order_margin 0.060
set period [get_property [get_clocks clk] period]
foreach port [get_ports {row[*] col[*] we_q d_q[*]}] {
    set_data_check -from $port -rise_to [get_ports go] -hold [expr {$period - $order_margin}]
}
