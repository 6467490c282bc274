charge pump: currents by code and output voltage, match, charge of a locked pulse pair
.include ../netlists/bias.spice
.include ../netlists/cp.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vsel0 cpsel0 0 0
vsel1 cpsel1 0 {vdd}

* BIAS
* Only ibias_cp is loaded, the other outputs sit unused.
xbias bias_vco bias_cmli bias_cmlq ibias vb0 vb1 vb2 en vdd 0 bias

* DRIVE
* The detector outputs come through two kit inverters each, so every switch gate
* sees a real source impedance and real edges. The pulse sources are redefined
* in the control block for each state.
vupa upa 0 pulse(0 {vdd} 10n 30p 30p 100p 10n)
vupb upba 0 pulse({vdd} 0 10n 30p 30p 100p 10n)
vdna dna 0 pulse(0 {vdd} 10n 30p 30p 100p 10n)
vdnb dnba 0 pulse({vdd} 0 10n 30p 30p 100p 10n)
xd1 upa 0 0 vdd vdd upi sky130_fd_sc_hd__inv_2
xd2 upi 0 0 vdd vdd up sky130_fd_sc_hd__inv_4
xd3 upba 0 0 vdd vdd upbi sky130_fd_sc_hd__inv_2
xd4 upbi 0 0 vdd vdd upb sky130_fd_sc_hd__inv_4
xd5 dna 0 0 vdd vdd dni sky130_fd_sc_hd__inv_2
xd6 dni 0 0 vdd vdd dn sky130_fd_sc_hd__inv_4
xd7 dnba 0 0 vdd vdd dnbi sky130_fd_sc_hd__inv_2
xd8 dnbi 0 0 vdd vdd dnb sky130_fd_sc_hd__inv_4

* DUT
* out is held by a source so that its current and charge can be read.
* The filter alone is in benches/lpf.sp.
vsupply vdd vcp 0
vout out 0 0.85
xdut up upb dn dnb out ibias en cpsel0 cpsel1 vcp 0 cp

.control
op
let vhigh = v(vdd)
set vh = "$&vhigh"
set worst = 0

* CURRENT TABLES
* Each switch state is one DC sweep of out in 50 mV steps from 0.40 to 1.30 V,
* so points 3 to 15 are the lock window of 0.55 to 1.15 V.
foreach c1 0 1
  foreach c0 0 1
    let codev = 2*$c1 + $c0
    set code = "$&codev"
    let s0 = $c0*$vh
    let s1 = $c1*$vh
    alter vsel0 dc = $&s0
    alter vsel1 dc = $&s1
    alter @vupa[pulse] = [ $vh $vh 10n 30p 30p 100p 10n ]
    alter @vupb[pulse] = [ 0 0 10n 30p 30p 100p 10n ]
    alter @vdna[pulse] = [ 0 0 10n 30p 30p 100p 10n ]
    alter @vdnb[pulse] = [ $vh $vh 10n 30p 30p 100p 10n ]
    dc vout 0.4 1.3 0.05
    let iup = i(vout)*1e6
    set upplot = $curplot
    alter @vupa[pulse] = [ 0 0 10n 30p 30p 100p 10n ]
    alter @vupb[pulse] = [ $vh $vh 10n 30p 30p 100p 10n ]
    alter @vdna[pulse] = [ $vh $vh 10n 30p 30p 100p 10n ]
    alter @vdnb[pulse] = [ 0 0 10n 30p 30p 100p 10n ]
    dc vout 0.4 1.3 0.05
    let idn = -i(vout)*1e6
    let iup = {$upplot}.iup
    if length(idn) ne 19
      echo "cp bench: the DC sweep gave an unexpected number of points"
      quit 1
    end
    foreach point 0 3 9 15 18
      let mv = 400 + 50*$point
      set mvs = "$&mv"
      let upv = iup[$point]
      let dnv = idn[$point]
      echo "up_c{$code}_{$mvs}mv_ua = $&upv"
      echo "dn_c{$code}_{$mvs}mv_ua = $&dnv"
    end
    let mismatch = abs(200*(iup - idn)/(iup + idn))
    let window = mismatch[3,15]
    let worst_code = vecmax(window)
    echo "mismatch_c{$code}_pct = $&worst_code"
    if worst_code > $worst
      set worst = "$&worst_code"
    end
  end
end
echo "mismatch_max_pct = $worst"

* POWER AND ENABLE
alter vsel0 dc = 0
alter vsel1 dc = $vh
alter vout dc = 0.85
alter @vupa[pulse] = [ 0 0 10n 30p 30p 100p 10n ]
alter @vupb[pulse] = [ $vh $vh 10n 30p 30p 100p 10n ]
alter @vdna[pulse] = [ 0 0 10n 30p 30p 100p 10n ]
alter @vdnb[pulse] = [ $vh $vh 10n 30p 30p 100p 10n ]
op
let power = i(vsupply)*$vh*1e6
echo "cp_power_uw = $&power"
alter ven dc = 0
alter vsel0 dc = $vh
alter @vupa[pulse] = [ $vh $vh 10n 30p 30p 100p 10n ]
alter @vupb[pulse] = [ 0 0 10n 30p 30p 100p 10n ]
op
let offup = i(vout)*1e9
echo "off_up_na = $&offup"
alter @vupa[pulse] = [ 0 0 10n 30p 30p 100p 10n ]
alter @vupb[pulse] = [ $vh $vh 10n 30p 30p 100p 10n ]
alter @vdna[pulse] = [ $vh $vh 10n 30p 30p 100p 10n ]
alter @vdnb[pulse] = [ 0 0 10n 30p 30p 100p 10n ]
op
let offdn = -i(vout)*1e9
echo "off_dn_na = $&offdn"
alter ven dc = $vh
alter vsel0 dc = 0

* LOCKED PULSE PAIR
* Up and down pulses of 100 ps repeat every 10 ns, and the second period is integrated.
alter @vupa[pulse] = [ 0 $vh 10n 30p 30p 100p 10n ]
alter @vupb[pulse] = [ $vh 0 10n 30p 30p 100p 10n ]
alter @vdna[pulse] = [ 0 $vh 10n 30p 30p 100p 10n ]
alter @vdnb[pulse] = [ $vh 0 10n 30p 30p 100p 10n ]
foreach mv 550 850 1150
  let vo = $mv/1000
  alter vout dc = $&vo
  tran 2p 30n
  meas tran charge integ i(vout) from=19n to=29n
  let charge_fc = charge*1e15
  let offset_ps = charge_fc/0.25
  echo "charge_{$mv}mv_fc = $&charge_fc"
  echo "offset_{$mv}mv_ps = $&offset_ps"
end
rusage
.endc
.end
