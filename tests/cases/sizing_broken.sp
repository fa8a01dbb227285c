a deck whose only device has no model
X1 a 0 nokit_nmos w=2u l=2u
V1 a 0 1
.control
op
print v(a)
.endc
.end
