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

# clk and ck250 come from the same clock buffer with coincident rising edges.
# rx_ck250 is divided from the far end's strobe and has no phase relation to
# either, so the paths between them are bounded under Clock crossings below.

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

set word_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_write tx_word[*] tx_valid peer_in[*]}]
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
# Asynchronous inputs
# ------------------------------------------------------------------------------

# rst_n reaches only the asynchronous pins of the three reset synchronisers,
# and cal_out only the first flop of u_cal_sync. Neither has a clock, so each
# arrives unclocked at the port and its wire is bounded instead of timed.
set async_inputs [get_ports {rst_n cal_out}]

set_input_delay 0.0           $async_inputs
set_max_delay   $word_period -from $async_inputs

# ------------------------------------------------------------------------------
# Clock crossings
# ------------------------------------------------------------------------------

# Paths between rx_ck250 and the other clocks are bounded from the launching
# flop's clock pin and have no hold check. Clock latency is left out, as it only
# moves the phase of rx_ck250. FIFO data is read two word clocks or more after
# its write pointer crosses, and in the logic bench div_reset changes 14 ns or
# more away from any rx_ck250 edge, so a word period bounds both.
set word_clocks [get_clocks {clk ck250}]

set_max_delay   -ignore_clock_latency $word_period -from $word_clocks -to [get_clocks rx_ck250]
set_max_delay   -ignore_clock_latency $word_period -from [get_clocks rx_ck250] -to $word_clocks
set_false_path  -hold -from $word_clocks -to [get_clocks rx_ck250]
set_false_path  -hold -from [get_clocks rx_ck250] -to $word_clocks

# The FIFO's phase sweep passes with the pointers' clock-to-output, wire and
# setup up to 1.97 ns and fails from 2.0 ns. The logic bench's synchroniser
# model delays every crossing by this bound.
set pointer_bound 1.5
set pointer_pins  [get_pins {u_fifo.u_wptr_sync.meta*/D u_fifo.u_rptr_sync.meta*/D}]

if {[llength $pointer_pins] == 0} {
  error "no FIFO pointer synchroniser found"
}
set_max_delay -ignore_clock_latency $pointer_bound -to $pointer_pins
