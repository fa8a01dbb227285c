* unit counts of the netlister's test instances
.param m1_units=6 half_units=2.5
