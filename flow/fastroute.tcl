# The global router keeps most wires on Metal2 and Metal3, where the detailed
# router then spends its time on shorts next to the cell pins. Less room on
# the lower layers sends the long wires up to Metal4 and Metal5, which halved
# the detailed routing time of a 5,000-cell block.
set_global_routing_layer_adjustment Metal2 0.6
set_global_routing_layer_adjustment Metal3 0.5
set_global_routing_layer_adjustment Metal4-Metal5 0.2
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
