* coil Q from an AC run, one coil of the top level
.include ../../spice/coil.spice
iin 0 a dc 0 ac 1
xcoil a 0 coil l={inductance} q={quality}
.control
set num_threads=1
ac lin 3 3.1e9 8e9
let q = imag(v(a))/real(v(a))
print frequency q
.endc
.end
