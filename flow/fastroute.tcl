# Global routing: the layer adjustment of 0.3 with the tracks of make_tracks.tcl
# (signoff help closing, ihp-sg13g2).
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
