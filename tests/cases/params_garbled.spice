.param ts=390.625n edge=fast
