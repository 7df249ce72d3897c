# ideal channel: 1/T = I / 72 fC, column current equal to the light
set fit(a_pwm) [expr {1.0 / 72e-15}]
set fit(b_pwm) 0.0
set fit(a_dir) 1.0
set fit(b_dir) 0.0
