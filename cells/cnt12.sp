* cnt12: 12-bit ripple counter behind a clock gate
.include tff.sp
.include icg.sp
.subckt cnt12 clk gate rst q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 vdd vss
Xg clk gate gclk vdd vss icg
Xwg gclk vss cparasitic c=1f $ icg abuts tff0
* ripple chain, each stage clocked by the bit below
Xt0 gclk rst q0 qb0 vdd vss tff
Xt1 q0 rst q1 qb1 vdd vss tff
Xt2 q1 rst q2 qb2 vdd vss tff
Xt3 q2 rst q3 qb3 vdd vss tff
Xt4 q3 rst q4 qb4 vdd vss tff
Xt5 q4 rst q5 qb5 vdd vss tff
Xt6 q5 rst q6 qb6 vdd vss tff
Xt7 q6 rst q7 qb7 vdd vss tff
Xt8 q7 rst q8 qb8 vdd vss tff
Xt9 q8 rst q9 qb9 vdd vss tff
Xt10 q9 rst q10 qb10 vdd vss tff
Xt11 q10 rst q11 qb11 vdd vss tff
* estimated wire, next stage and route to the capture register
Xw0 q0 vss cparasitic c=3f
Xw1 q1 vss cparasitic c=3f
Xw2 q2 vss cparasitic c=3f
Xw3 q3 vss cparasitic c=3f
Xw4 q4 vss cparasitic c=3f
Xw5 q5 vss cparasitic c=4f $ also routed to tm_drv
Xw6 q6 vss cparasitic c=3f
Xw7 q7 vss cparasitic c=3f
Xw8 q8 vss cparasitic c=3f
Xw9 q9 vss cparasitic c=3f
Xw10 q10 vss cparasitic c=3f
Xw11 q11 vss cparasitic c=3f
.ends cnt12
