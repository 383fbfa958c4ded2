# ==================================================================================================
# fastroute.tcl
# Global routing settings of rf_ctrl
# ==================================================================================================

# layer adjustment 0.3, as signoff help closing gives for ihp-sg13g2
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
