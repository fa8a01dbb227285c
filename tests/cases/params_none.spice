* no parameters here
R1 a 0 1k
