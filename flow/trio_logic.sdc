# ==============================================================================
# trio_logic.sdc   timing constraints of the lane logic
# ==============================================================================

current_design trio_logic

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------
# clk156 and clk312 are one pair and rise together, so they stay related.
# rx_clk312 is rclk divided by four. It is given its shortest cycle (4 UI - S),
# and its uncertainty is the spread S of the timing budget, because rclk
# follows the data. The hold check keeps S too, although its launch and
# capture share one edge, so that no receive path relies on a clean clock.

set spread_s 0.21

create_clock -name clk156    -period 6.40 [get_ports clk156]
create_clock -name clk312    -period 3.20 [get_ports clk312]
create_clock -name rx_clk312 -period 2.99 [get_ports rx_clk312]

set_clock_uncertainty         0.05      [get_clocks {clk156 clk312}]
set_clock_uncertainty         $spread_s [get_clocks rx_clk312]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Drive and load
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ------------------------------------------------------------------------------
# Serializer and deserializer windows
# ------------------------------------------------------------------------------
# tx_data must be valid from 3.3 ps to 1.559 ns after clk312 rises, the
# serializer's worst hold (ff) and set-up (ss). rx_q changes between -6.6 ps
# and 58.7 ps after rx_clk312 rises, wider than the deserializer's
# clock-to-output at every locked corner, and is taken on the falling edge.

set tx_data [get_ports {tx_data[*]}]
set rx_q    [get_ports {rx_q[*]}]

set_output_delay -clock clk312    -max  1.6406 $tx_data
set_output_delay -clock clk312    -min -0.0033 $tx_data
set_input_delay  -clock rx_clk312 -max  0.0587 $rx_q
set_input_delay  -clock rx_clk312 -min -0.0066 $rx_q

# ------------------------------------------------------------------------------
# Register ports and analog controls
# ------------------------------------------------------------------------------
# The host on the register port gets 40 % of the word clock (2.56 ns) on each
# side. The static controls of the analog blocks get the same output budget on
# their own clock (1.2 ns of rx_clk312 for pd_half).

set register_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set word_outputs    [get_ports {reg_rdata[*] ac_code[*] b_code[*] tx_en rx_en
                                zq_p[*] zq_n[*] zq_sel zq_chop zq_round_up
                                zq_round_down zq_en trim_ab[*] trim_bc[*]
                                trim_ca[*]}]

set_input_delay  -clock clk156    -max 2.56 $register_inputs
set_input_delay  -clock clk156    -min 0.00 $register_inputs
set_output_delay -clock clk156    -max 2.56 $word_outputs
set_output_delay -clock clk156    -min 0.00 $word_outputs
set_output_delay -clock rx_clk312 -max 1.20 [get_ports pd_half]
set_output_delay -clock rx_clk312 -min 0.00 [get_ports pd_half]

# ------------------------------------------------------------------------------
# Link ports
# ------------------------------------------------------------------------------
# The ports that trio_link joins take the register port's budget on the word
# clock. Two trios' budgets add to 5.12 ns, so a calibration result passed
# from one trio to the next closes within a word clock. The received pairs
# leave from flops with the pd_half budget. Ports that a parameter leaves
# unused carry no path.

set link_inputs   [get_ports {sync_hold tx_words[*] tx_words_valid zq_shared_done
                              zq_shared_fail zq_shared_p[*] zq_shared_n[*]}]
set link_outputs  [get_ports {sync_waiting tx_words_ready cal_done cal_fail}]
set pair_outputs  [get_ports {rx_words[*] rx_words_code_error[*] rx_words_idle
                              rx_words_valid rx_words_first rx_words_hunt}]

set_input_delay  -clock clk156    -max 2.56 $link_inputs
set_input_delay  -clock clk156    -min 0.00 $link_inputs
set_output_delay -clock clk156    -max 2.56 $link_outputs
set_output_delay -clock clk156    -min 0.00 $link_outputs
set_output_delay -clock rx_clk312 -max 1.20 $pair_outputs
set_output_delay -clock rx_clk312 -min 0.00 $pair_outputs

# ------------------------------------------------------------------------------
# Asynchronous inputs and crossings
# ------------------------------------------------------------------------------
# late_rise, late_fall, zq_hi and cmp_raw feed only the first flop of a
# two-flop synchroniser, and rst_n only the reset synchronisers, which release
# it on each clock.
set_false_path -from [get_ports {late_rise late_fall zq_hi cmp_raw[*] rst_n}]

# Every crossing between the word clocks and rx_clk312 is a toggle handshake
# whose word is held from the request to the acknowledge, or a two-flop
# synchroniser. The word must still settle within one receive cycle, before
# the request has passed its synchroniser, so setup keeps that bound and hold
# is not checked.
set word_clocks [get_clocks {clk156 clk312}]

set_max_delay 2.99 -ignore_clock_latency -from $word_clocks -to [get_clocks rx_clk312]
set_max_delay 2.99 -ignore_clock_latency -from [get_clocks rx_clk312] -to $word_clocks
set_false_path -hold -from $word_clocks -to [get_clocks rx_clk312]
set_false_path -hold -from [get_clocks rx_clk312] -to $word_clocks
