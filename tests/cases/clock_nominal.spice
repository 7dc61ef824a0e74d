* stand-in clock with 2.5 ns gaps, 0.5 ns lags and no skew
.param p1_rise=27n p1_fall=75n p1d_rise=27.5n p1d_fall=75.5n
.param p2_fall=24n p2_rise=78n p2d_fall=24.5n p2d_rise=78.5n
.param p1b_late=0 p1db_late=0 p2b_late=0 p2db_late=0
.include clock_phases.spice
