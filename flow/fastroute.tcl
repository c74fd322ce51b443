# ==============================================================================
# fastroute.tcl   global routing layers and capacity
# ==============================================================================

# A third of each layer is held back from global routing, so the detailed
# router has room to resolve pin access without long repair iterations.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
