.param edge=100p nonoverlap=1n periods=3 jitter_shift=1n
