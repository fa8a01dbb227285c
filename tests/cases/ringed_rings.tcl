lofts_ring_nswitch {cell lofts_nswitch kind p space 0.3}
