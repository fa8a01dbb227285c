* clock timing and steps of every DAC bench, read by the decks and by the measurement code
.param ts=390.625n edge=100p nonoverlap=1n periods=3 jitter_shift=1n crossing_shift=50p bias_step=0.01
