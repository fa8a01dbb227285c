* two parameter lines
.param ts=390.625n edge=100p
.PARAM periods = 3 gain=2meg
