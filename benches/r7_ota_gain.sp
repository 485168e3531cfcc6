ota open-loop gain of amp_core at 27 and 80 C with its real load
.include ../cells/amp_core.spice

.param vdd=1.2

.include ota_open_loop.inc

.control
optran 1 1 1 1u 10m 0

* 27 C
option temp=27
op
let temp_first_c = 27+(1/(-i(vwitness))/1k-1)/1e-3
print v(aop) v(aon) v(xamp.inp) v(xamp.inn)
set temp_first = "$&temp_first_c"
ac dec 20 1 1g
let gain = (v(aop)-v(aon))/(v(xamp.inp)-v(xamp.inn))
let gain_db = db(gain)
meas ac gain_first_db find gain_db at=10
meas ac unity_hz when gain_db=0 fall=1
let gbw_mhz = unity_hz/1e6
set gain_first = "$&gain_first_db"
set gbw_first = "$&gbw_mhz"

* 80 C
option temp=80
op
let temp_second_c = 27+(1/(-i(vwitness))/1k-1)/1e-3
print v(aop) v(aon) v(xamp.inp) v(xamp.inn)
set temp_second = "$&temp_second_c"
ac dec 20 1 1g
let gain = (v(aop)-v(aon))/(v(xamp.inp)-v(xamp.inn))
let gain_db = db(gain)
meas ac gain_second_db find gain_db at=10
let a_ol_80_db = gain_second_db

* SUMMARY
let a_ol_27_db = $gain_first
let gbw_mhz = $gbw_first
let temp_first_c = $temp_first
let temp_second_c = $temp_second
let a_ol_drift_db = abs(a_ol_80_db-a_ol_27_db)
let a_ol_min_db = (a_ol_27_db+a_ol_80_db-a_ol_drift_db)/2
print a_ol_27_db a_ol_80_db a_ol_min_db a_ol_drift_db gbw_mhz temp_first_c temp_second_c
.endc
.end
