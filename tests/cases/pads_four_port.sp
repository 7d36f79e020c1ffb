Two 6 dB pads as a four-port

* one T pad a side
.param ratio = {pow(10, 0.3)}
.param series = {50 * (ratio - 1) / (ratio + 1)}
.param shunt = {100 * ratio / (ratio * ratio - 1)}
.subckt pad a b
R1 a mid {series}
R2 mid 0 {shunt}
R3 mid b {series}
.ends
Xpositive in_p out_p pad
Xnegative in_n out_n pad

* ports driven through 50 ohm
V1 e1 0 dc 0 ac 1
V2 e2 0 dc 0 ac 0
V3 e3 0 dc 0 ac 0
V4 e4 0 dc 0 ac 0
R1 e1 in_p 50
R2 e2 in_n 50
R3 e3 out_p 50
R4 e4 out_n 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* drive each port in turn
ac lin 5 1e9 5e9
wrdata run1.txt v(in_p) v(in_n) v(out_p) v(out_n) i(V1) i(V2) i(V3) i(V4)
alter V1 acmag=0
alter V2 acmag=1
ac lin 5 1e9 5e9
wrdata run2.txt v(in_p) v(in_n) v(out_p) v(out_n) i(V1) i(V2) i(V3) i(V4)
alter V2 acmag=0
alter V3 acmag=1
ac lin 5 1e9 5e9
wrdata run3.txt v(in_p) v(in_n) v(out_p) v(out_n) i(V1) i(V2) i(V3) i(V4)
alter V3 acmag=0
alter V4 acmag=1
ac lin 5 1e9 5e9
wrdata run4.txt v(in_p) v(in_n) v(out_p) v(out_n) i(V1) i(V2) i(V3) i(V4)
.endc
.end
