lofts_ring_nswitch {cell lofts_nswitch kind}
