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

# each output's load: the kit gate inputs it drives in kt_dac and kt_gate,
# pin capacitance from the three liberty corners (max the largest, min the
# smallest), plus 150 um of wire at 0.1 ff/um
# code[3:0]: inv_1, buf_1. code[4]: or3 a, a21o a2, o21a a2, and3 c, buf_1.
# code[5]: or3 b, or2 a, a21o a1, o21a a1, and2 b, and3 b, buf_1.
# code[6]: or3 c, or2 b, a21o b1, o21a b1, and2 a, and3 a, buf_1 twice.
# trim: buf_1 twice, inv_1. pre: buf_4, inv_4. arm: a22o_2 a1 twice, buf_2.
# read: a22o_2 b1 twice, and3_2 a. ckr, hold: buf_2, inv_2. cki: and2b_2 b.
# ckoe: and3_2 b. lock: buf_2
foreach {ports max min} {
  {code[0] code[1] code[2] code[3]} 0.0195 0.0190
  {code[4]} 0.0253 0.0241
  {code[5]} 0.0284 0.0269
  {code[6]} 0.0304 0.0285
  {trim[*]} 0.0217 0.0209
  {pre} 0.0265 0.0255
  {arm} 0.0215 0.0209
  {read} 0.0214 0.0208
  {ckr hold} 0.0213 0.0207
  {cki} 0.0167 0.0165
  {ckoe} 0.0166 0.0164
  {lock} 0.0168 0.0166
} {
  set_load -max $max [get_ports $ports]
  set_load -min $min [get_ports $ports]
}
# an output may lag its edge by 5 ns: phases last whole periods, a and b
# read one read net, and the dac settles for 80 ns after a code step.
# hazard: cki's lag behind its edge shortens the locked full scale by as
# much; the masters follow the same current, so it cancels in cko
set_output_delay -clock cks -max 15.0 [all_outputs]
set_output_delay -clock cks -min 0.0 [all_outputs]
