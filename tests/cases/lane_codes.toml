[codes]
trim = 8
boost = 16
tap = 20
ref = 40
ode = 0
oee = 0
odo = 0
oeo = 0
