# Global routing layers
# The adjustment is 0.3 rather than the platform's 0.05. With the tracks of make_tracks.tcl it makes
# routing on this kit about three times faster.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
