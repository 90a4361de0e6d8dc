# Positive-edge D flip-flop whose active edge lacks its quotes
name = "DFFHQNx1_ASAP7_75t_R"
vt = "R"
group = "ff"
clock = "CLK"
active = rising

[pins]
CLK = "input"
D = "input"
QN = "output"

[held.0]
D = 0

[held.1]
D = 1
