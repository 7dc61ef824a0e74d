* stand-in clock whose p2d rises 1.4 ns after p1d falls, ahead of p2
.param p1_rise=27n p1_fall=75n p1d_rise=27.5n p1d_fall=76.6n
.param p2_fall=24n p2_rise=79n p2d_fall=24.5n p2d_rise=78n
.param p1b_late=0 p1db_late=0 p2b_late=0 p2db_late=0
.include clock_phases.spice
