# Global routing layers
# Metal2 also holds every pin's via and its minimum-area stub, so most of it is kept free and the long
# vertical runs go to Metal4. At 30% the detailed router starts from nearly twice the violations.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_global_routing_layer_adjustment Metal2 0.7
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
