current_design kt_ctrl

# cks comes from kt_pd's clkinv_2 (CKSB), 50 MHz
create_clock -name cks -period 20.0 [get_ports cks]
set_clock_uncertainty 0.25 [get_clocks cks]
set_clock_transition 0.3 [get_clocks cks]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkinv_2 -pin Y [get_ports cks]

# 5% on every delay, late paths slower and early paths faster
set_timing_derate -late 1.05
set_timing_derate -early 0.95

# phase flops in kt_pd: s400 on cks's rising edge, s390 on its falling edge;
# the order flop (clocked by troa) settles within a period of the edge that
# ends the trim read, so it is timed as launched at that edge. each is a
# dfxtp_1 clocked ahead of this block's tree: clock to q 0.67 ns at
# ss_n40C_1v60 and 0.19 ns at ff_n40C_1v95 (kit liberty, 5 ff), plus the
# bridge's 50 ps in the slow figure
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -pin Q [get_ports {s400 s390 ord}]
set_input_delay -clock cks -max 0.72 [get_ports {s400 ord}]
set_input_delay -clock cks -min 0.18 [get_ports {s400 ord}]
set_input_delay -clock cks -clock_fall -max 0.72 [get_ports s390]
set_input_delay -clock cks -clock_fall -min 0.18 [get_ports s390]

# comparator trips and the pins through kt_pd's buf_1 cells (0.33 ns slow,
# 0.14 ns fast). they are asynchronous to cks, and timed as launched at an
# edge so that each reaches its flops within a period; a trip at the edge
# that reads them is taken once (troa_held, trob_held)
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {troa trob rst_n en}]
set_input_delay -clock cks -max 0.38 [get_ports {troa trob rst_n en}]
set_input_delay -clock cks -min 0.10 [get_ports {troa trob rst_n en}]

# outputs drive two or three kit gate inputs in kt_gate, kt_dac and the pin
# buffers, and up to 150 um of wire
set_load 0.02 [all_outputs]
# an output may lag its edge by 5 ns: phases last whole periods, a and b
# read one read net, and the dac settles for 80 ns after a code step.
# hazard: cki's lag behind its edge shortens the locked full scale by as
# much; the masters follow the same current, so it cancels in cko
set_output_delay -clock cks -max 15.0 [all_outputs]
set_output_delay -clock cks -min 0.0 [all_outputs]
