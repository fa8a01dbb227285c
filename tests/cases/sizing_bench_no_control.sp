a bench with no control block
.include timing.spice
.end
