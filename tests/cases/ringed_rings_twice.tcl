lofts_ring_nswitch {cell lofts_nswitch kind p space 0.3}
lofts_h3_0 {cell lofts_nswitch kind p}
