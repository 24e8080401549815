# ==============================================================================
# constraint.sdc   Timing constraints of the DQ slice logic
# ==============================================================================

current_design dq_logic

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

set word_period      8.0      ;# ns, clk
set stream_period    4.0      ;# ns, ck250 and rx_ck250
set word_io_share    0.25     ;# of the word period, outside the block
set clock_transition 0.06     ;# ns, 20 to 80 %
set data_transition  0.20     ;# ns
set port_load        0.010    ;# pF

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

create_clock -name clk      -period $word_period   [get_ports clk]
create_clock -name ck250    -period $stream_period [get_ports ck250]
create_clock -name rx_ck250 -period $stream_period [get_ports rx_ck250]

# clk and ck250 come from the same clock buffer with coincident rising edges,
# so they stay in one group. rx_ck250 is divided from the far end's strobe and
# has no phase relation to either. The receive FIFO crosses it with Gray-coded
# pointers through two-flop synchronisers.
set_clock_groups -asynchronous -group {clk ck250} -group {rx_ck250}

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay  0.95
set_timing_derate -late  -cell_delay 1.05
set_timing_derate -late  -net_delay  1.05

# ------------------------------------------------------------------------------
# Port electrical
# ------------------------------------------------------------------------------

set clock_ports [get_ports {clk ck250 rx_ck250}]
set data_inputs [all_inputs -no_clocks]

set_input_transition $clock_transition $clock_ports
set_input_transition $data_transition  $data_inputs
set_load             $port_load        [all_outputs]

# ------------------------------------------------------------------------------
# Word clock ports
# ------------------------------------------------------------------------------

set word_inputs [get_ports {rst_n reg_addr[*] reg_wdata[*] reg_write tx_word[*] tx_valid peer_in[*]}]
set word_outputs [get_ports {reg_rdata[*] tx_ready rx_word[*] rx_valid peer_out[*]
                             tap_enable[*] odt_en term_code[*] vref_code[*] delay_code[*]
                             dqs_gate div_reset cal_clk cal_swap}]
set word_budget [expr {$word_io_share * $word_period}]

# The far side of these ports is logic on clk budgeted with the same share,
# so the share bounds both edges of the inputs. The slice's codes and enables
# are static while data moves and take the word budget too.
set_input_delay  -clock clk              $word_budget $word_inputs
set_output_delay -clock clk -max $word_budget $word_outputs
set_output_delay -clock clk -min 0.0          $word_outputs

# ------------------------------------------------------------------------------
# Transmit streams
# ------------------------------------------------------------------------------

# The slice loads a stream group correctly for any arrival from 0.3 to 2.2 ns
# after CK250 rising, at ss and ff.
set stream_outputs [get_ports {tx_data[*] dqs_data[*] tx_en}]

set_output_delay -clock ck250 -max [expr {$stream_period - 2.2}] $stream_outputs
set_output_delay -clock ck250 -min -0.3                          $stream_outputs

# ------------------------------------------------------------------------------
# Receive streams
# ------------------------------------------------------------------------------

# The demux's output latches open while rx_ck250 is low, so rx_data changes
# after the falling edge and is taken on the next rising one. rx_demux alone
# switched its outputs 0.20 ns (ff) to 0.38 ns (ss) after rx_ck250 falling,
# with 5 fF beyond its own wire estimate. The bounds add wiring on both sides.
set_input_delay -clock rx_ck250 -clock_fall -max 0.50 [get_ports {rx_data[*]}]
set_input_delay -clock rx_ck250 -clock_fall -min 0.15 [get_ports {rx_data[*]}]

# ------------------------------------------------------------------------------
# Calibration comparator
# ------------------------------------------------------------------------------

# cal_out changes whenever the comparator decides, with no relation to clk.
# It enters through the two-flop synchroniser u_cal_sync, so the path from the
# port to the first flop is false.
set_false_path -from [get_ports cal_out]
