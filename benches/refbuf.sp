refbuf: delay, output edges and duty from an off-chip 100 MHz reference
.include ../netlists/refbuf.spice
.include ../netlists/pfd.spice

vdd vdd 0 {vdd}

* REFERENCE SOURCE
* 0 to vdd with 200 ps edges, through 50 ohm into 1 pF of pad and wire.
vsrc src 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rsrc src pad 50
cpad pad 0 1p

* DUT AND LOAD
* The detector's fb input is held low, so only its reference input loads the buffer.
vsup vdd vddb 0
xdut pad ref vddb 0 refbuf
cwire ref 0 20f $ wire, estimated route from the pad buffer to the detector
xpfd ref 0 up upb dn dnb vdd 0 pfd

.control
tran 1p 45n 0 5p

* DELAY
* From the pad to the detector input, 50 % of vdd on both, third period.
meas tran pad_rise when v(pad)=0.9 rise=3
meas tran ref_rise when v(ref)=0.9 rise=3
meas tran pad_fall when v(pad)=0.9 fall=3
meas tran ref_fall when v(ref)=0.9 fall=3
let delay_rise = (ref_rise - pad_rise)*1e12
let delay_fall = (ref_fall - pad_fall)*1e12
let duty_shift = delay_fall - delay_rise
echo "delay_rise_ps = $&delay_rise"
echo "delay_fall_ps = $&delay_fall"
echo "duty_shift_ps = $&duty_shift"

* EDGES
* 10 to 90 % at the detector input.
meas tran ref_lo_r when v(ref)=0.18 rise=3
meas tran ref_hi_r when v(ref)=1.62 rise=3
meas tran ref_hi_f when v(ref)=1.62 fall=3
meas tran ref_lo_f when v(ref)=0.18 fall=3
meas tran pad_lo_r when v(pad)=0.18 rise=3
meas tran pad_hi_r when v(pad)=1.62 rise=3
let rise = (ref_hi_r - ref_lo_r)*1e12
let fall = (ref_lo_f - ref_hi_f)*1e12
let pad_edge = (pad_hi_r - pad_lo_r)*1e12
echo "out_rise_ps = $&rise"
echo "out_fall_ps = $&fall"
echo "pad_rise_ps = $&pad_edge"

* POWER
meas tran isup avg i(vsup) from=22n to=42n
let power = isup*v(vdd)[0]*1e6
echo "power_uw = $&power"
rusage
.endc
.end
