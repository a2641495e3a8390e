* ----------------------------------------------------------------------------
* compensation.sp  Cc and Rz from the network's impedance
* ----------------------------------------------------------------------------

vpg pg 0 dc 0
vout vout 0 dc 0

xcomp vout pg loden_comp

.control
set num_threads=1
alter vpg acmag=1
ac dec 10 1k 100meg
let impedance = -1 / i(vpg)
let resistance_f = real(impedance)
let capacitance_f = -1 / (2 * pi * frequency * imag(impedance))
meas ac rz find resistance_f at=10meg
meas ac cc find capacitance_f at=10k
echo "rz_ohm = $&rz"
echo "cc_f = $&cc"
.endc
.end
