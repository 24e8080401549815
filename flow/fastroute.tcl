# ==============================================================================
# fastroute.tcl   Global routing layers and capacity reserve
# ==============================================================================

# Metal 1 holds the rails and every pin's access via, so most of it is kept
# in reserve and the global router sends horizontal wiring to metal 3.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.2
set_global_routing_layer_adjustment met1                                               0.6

set_routing_layers -clock  $::env(MIN_CLK_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
