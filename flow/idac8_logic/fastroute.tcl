# idac8_logic global routing

# Reserve 30 % of each layer
# A larger adjustment than the platform's spreads the nets and leaves the detailed router less to repair.
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
