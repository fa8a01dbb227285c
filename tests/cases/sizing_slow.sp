a deck that runs far longer than its time limit
R1 a b 1k
C1 b 0 1p
V1 a 0 sin(0 1 1g)
.control
tran 1p 1
.endc
.end
