# ==============================================================================
# fastroute.tcl -- global routing layers and their adjustment
# ==============================================================================
# ---- layers ------------------------------------------------------------------
# 0.3 of each layer held back
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
# signals: Metal2..Metal5
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
