.param ts=390.625n edge=100p nonoverlap=1n periods=2 jitter_shift=1n
