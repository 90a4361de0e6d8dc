cell = "DFFHQNx1_ASAP7_75t_R"
# CLK transition in ps
index_1 = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 240.0, 320.0]
# QN load in fF
index_2 = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]

[[added]]
round = 1
axis = "index_1"
value = 240.0
table = "cell_rise"
kind = "index_1 midpoint"
point = [240.0, 46.08]
simulated = 300.0
interpolated = 316.5
allowed = 15.0
