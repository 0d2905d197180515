* misbal_bias, extracted by the project
.subckt misbal_bias A B
.ends
