low monitor comparator: time from the rising clock edge to a decision at the vlo tap
.include ../netlists/strongarm.spice

* The common mode is vlo of vctrl_ref at this supply (attap = 1) or a fixed 0.55 V (attap = 0).
.param attap=1 dv=8m cm={attap*0.55*vdd/1.8 + (1 - attap)*0.55}
vdd vdd 0 {vdd}

* CLOCK
* One evaluation after 20 ns of reset, held for 60 ns, so a slow decision is timed and not cut off.
vclk clksrc 0 pulse({vdd} 0 20n 50p 50p 60n 200n)
xclk clksrc 0 0 vdd vdd clk sky130_fd_sc_hd__clkinv_2

* INPUTS
* 20 kohm and 0.2 pF on each input, as in the strongarm bench.
bsp sp 0 v={cm + dv/2}
bsn sn 0 v={cm - dv/2}
xrp sp inp 0 sky130_fd_pr__res_high_po w=0.35 l=19.1
xrn sn inn 0 sky130_fd_pr__res_high_po w=0.35 l=19.1
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

xsa inp inn clk outp outn vdd 0 strongarm
xlp outp 0 0 vdd vdd nlp sky130_fd_sc_hd__inv_1
xln outn 0 0 vdd vdd nln sky130_fd_sc_hd__inv_1

* The latch starts on the opposite decision, so only a resolved evaluation flips it.
.ic v(outp)=0 v(outn)={vdd}
.options method=trap

.control
foreach attap 1 0
  set where = fixed
  if $attap eq 1
    set where = tap
  end
  foreach mv 2 8 50
    alterparam attap = $attap
    alterparam dv = {$mv}m
    reset
    tran 5p 80n 0 5p
    let half = v(vdd)[0] / 2
    meas tran tclk when v(clk)=$&half rise=1
    meas tran tout when v(outp)=$&half rise=1 from=$&tclk
    let resolve = 1e9 * (tout - tclk)
    echo "resolve_{$where}_{$mv}mv_ns = $&resolve"
  end
end
let vtap = 0.55 * v(vdd)[0] / 1.8
echo "tap_v = $&vtap"
rusage
.endc
.end
