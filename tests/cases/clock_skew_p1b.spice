* stand-in clock with p1_b 0.3 ns late and the other complements 0.1 ns late
.param p1_rise=27n p1_fall=75n p1d_rise=27.5n p1d_fall=75.5n
.param p2_fall=24n p2_rise=78n p2d_fall=24.5n p2d_rise=78.5n
.param p1b_late=0.3n p1db_late=0.1n p2b_late=0.1n p2db_late=0.1n
.include clock_phases.spice
