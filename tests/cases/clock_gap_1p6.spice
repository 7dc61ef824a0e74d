* stand-in clock whose p1d rises 1.6 ns after p2d falls, ahead of p1
.param p1_rise=27.5n p1_fall=75n p1d_rise=26.1n p1d_fall=75.5n
.param p2_fall=24n p2_rise=78n p2d_fall=24.5n p2d_rise=78.5n
.param p1b_late=0 p1db_late=0 p2b_late=0 p2db_late=0
.include clock_phases.spice
