current sink with no dc solution, op fail
v1 s 0 dc 1 ac 1
b1 0 a i = v(s) + v(a)*v(a)
r1 a 0 1
c1 a 0 1p
.control
set num_threads=1
ac lin 3 1e9 3e9
.endc
.end
