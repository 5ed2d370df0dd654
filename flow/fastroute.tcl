set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3

# Metal2 is derated further because the pin vias land on it and most of the detailed router's
# repairs were there. Its global routes move to Metal4.
set_global_routing_layer_adjustment Metal2 0.6

set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
