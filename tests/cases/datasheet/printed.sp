* printed: an RC low pass, its magnitude table and two figures
V1 in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1n
.control
ac dec 2 1k 1meg
meas ac f3db_hz when vdb(out)=-3 fall=1
let gain_db = db(v(out))
print gain_db
set nobreak
set width=1000
set numdgt=10
let ds_mag = mag(v(out))
let ds_deg = 180 / pi * cph(v(out))
print ds_mag ds_deg
.endc
.end
