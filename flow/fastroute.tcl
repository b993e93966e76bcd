# Global routing for harx_ctrl on ihp-sg13g2 (FASTROUTE_TCL of flow/config.mk): a layer
# adjustment of 0.3 on Metal2 to Metal5 (the platform's 0.05 left the detailed router with
# congestion to repair, and the run took about twice the wall time), the platform's layers.
set_global_routing_layer_adjustment Metal2-Metal5 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
