a deck that ends normally after printing an error
R1 a 0 1k
V1 a 0 1
.control
op
let doubled = v(nonode) * 2
.endc
.end
