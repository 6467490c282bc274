qvco_coils bench: tank coil L and Q, tail pair odd and even resonance
.include ../netlists/qvco_coils.spice

vdd vdd 0 {vdd}

* CENTRE TAPS
vti ti 0 0
vtq tq 0 0

* TAIL NODE CAPACITANCE
* The core presents about 145 fF at si and at sq in oscillation (pair and directivity sources,
* and the gate of the on device seen through it), estimated from the tail-coil sweep.
ccore_si si 0 145f
ccore_sq sq 0 145f

xcoils ip in qp qn ti tq si sq 0 qvco_coils

* PROBES
iip 0 ip dc 0 ac 1
isi 0 si dc 0 ac 1
isq 0 sq dc 0 ac 1
isqr sq 0 dc 0 ac 0

.control
set noaskquit

* TANK COIL
alter isi acmag=0
alter isq acmag=0
ac lin 1 3.2e9 3.2e9
let z = v(ip)
let l_tank = imag(z) / (2*pi*3.2e9) * 1e9
let q_tank = imag(z) / real(z)
echo "tank_l_nh = $&l_tank"
echo "tank_q = $&q_tank"

* ODD MODE
alter iip acmag=0
alter isi acmag=1
alter isq acmag=0
alter isqr acmag=1
ac lin 2001 2e9 22e9
let z_odd = mag(v(si))
meas ac f_odd max_at z_odd
meas ac z_odd_peak max z_odd
meas ac z_odd_6g4 find z_odd at=6.4e9
let f_odd_ghz = f_odd / 1e9
echo "tail_odd_ghz = $&f_odd_ghz"
echo "tail_odd_peak_ohm = $&z_odd_peak"
echo "tail_odd_6g4_ohm = $&z_odd_6g4"

* EVEN MODE
alter isqr acmag=0
alter isq acmag=1
ac lin 2001 2e9 22e9
let z_even = mag(v(si))
meas ac f_even max_at z_even
meas ac z_even_6g4 find z_even at=6.4e9
let f_even_ghz = f_even / 1e9
echo "tail_even_ghz = $&f_even_ghz"
echo "tail_even_6g4_ohm = $&z_even_6g4"
.endc

.end
