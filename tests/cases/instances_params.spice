* unit counts of the netlister's test instances
.param m1_units=5 half_units=2.5
