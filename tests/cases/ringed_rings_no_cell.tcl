lofts_ring_nswitch {kind p space 0.3}
