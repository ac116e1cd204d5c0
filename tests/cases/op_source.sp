exponential sink, op source
v1 s 0 dc 1 ac 1
r1 s a 1
b1 a 0 i = 1e-12*exp(v(a)/0.002)
.control
set num_threads=1
ac lin 3 1e9 3e9
.endc
.end
