loop filter: R, C1, C2 and the impedance at vctrl
.include ../netlists/lpf.spice

vdd vdd 0 {vdd}

* DUT
* The AC current source is the test instrument, one ampere so that v(vctrl) reads in ohms.
* The 0.25 pF load stands for the varactor wells and pump drains on vctrl until the
* oscillator netlist states them.
iprobe 0 vctrl dc 0 ac 1
cload vctrl 0 0.25p
xdut vctrl 0 lpf

.control
* ELEMENT VALUES
* The block alone, so C2 is the drawn part. At 100 MHz C1 is a short next to R,
* and at 1 kHz R is negligible next to C1 and C2.
alter cload = 1e-18
ac lin 1 1k 1k
let ctotal = imag(1/v(vctrl))/(2*pi*frequency)
set ctotal = "$&ctotal"
ac lin 1 100meg 100meg
let r = 1/real(1/v(vctrl))
let c2 = imag(1/v(vctrl))/(2*pi*frequency)
let c1 = $ctotal - c2
let r_kohm = r/1000
let c1_pf = c1*1e12
let c2_pf = c2*1e12
echo "r_kohm = $&r_kohm"
echo "c1_pf = $&c1_pf"
echo "c2_drawn_pf = $&c2_pf"
set r = "$&r"
set c1 = "$&c1"

* IMPEDANCE WITH THE ESTIMATED LOAD
alter cload = 0.25p
ac lin 1 100meg 100meg
let c2total = imag(1/v(vctrl))/(2*pi*frequency)
let c2total_pf = c2total*1e12
echo "c2_total_pf = $&c2total_pf"
let fzero_khz = 1e-3/(2*pi*$r*$c1)
let fpole_mhz = 1e-6*($c1 + c2total)/(2*pi*$r*$c1*c2total)
echo "zero_khz = $&fzero_khz"
echo "pole_mhz = $&fpole_mhz"
foreach khz 100 1000 2500 10000 100000
  ac lin 1 {$khz}k {$khz}k
  let zmag = abs(v(vctrl))/1000
  let zphase = 180*cph(v(vctrl))/pi
  echo "z_{$khz}khz_kohm = $&zmag"
  echo "z_{$khz}khz_deg = $&zphase"
end
rusage
.endc
.end
