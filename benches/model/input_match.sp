corduo input_match block: admittances with vg1 at ground

.include header.spice
.include cells.spice
.options reltol=1e-4

Xmatch rf gate vg1 0 input_match
Vrf rf 0 dc 0 ac 0
Vgate gate 0 dc 0 ac 0
Vvg1 vg1 0 dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter Vrf acmag = 1
ac lin 61 1e9 7e9
wrdata match_rf.txt i(Vrf) i(Vgate)
destroy
alter Vrf acmag = 0
alter Vgate acmag = 1
ac lin 61 1e9 7e9
wrdata match_gate.txt i(Vrf) i(Vgate)
.endc
.end
