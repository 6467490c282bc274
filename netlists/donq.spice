.subckt donq ref_in clk0 clk90 clk180 clk270 fb_clk iq_lead
+ duty0 duty90 duty180 duty270 vctrl_lo vctrl_hi vctrl
+ b0 b1 b2 b3 cpsel0 cpsel1 en pump_en rstb hold holdb duty_clk mon_clk
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5
+ trim90_0 trim90_1 trim90_2 trim90_3 trim90_4 trim90_5
+ trim180_0 trim180_1 trim180_2 trim180_3 trim180_4 trim180_5
+ trim270_0 trim270_1 trim270_2 trim270_3 trim270_4 trim270_5
+ vdd vss

* BIAS
xbias ibias_vco ibias_cmli ibias_cmlq ibias_cp vb0 vb1 vb2 en vdd vss bias

* OSCILLATOR
xvco ip in qp qn vctrl vb0 vb1 vb2 b0 b1 b2 b3 b0 b1 b2 b3 ibias_vco en vdd vss qvco

* BUFFERS AND CONVERTERS
xbufi ip in cip cin ibias_cmli vdd vss cml_buf
xbufq qp qn cqp cqn ibias_cmlq vdd vss cml_buf
xconv0 cip cin clk0 trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5 vdd vss cml2cmos
xconv180 cin cip clk180 trim180_0 trim180_1 trim180_2 trim180_3 trim180_4 trim180_5 vdd vss cml2cmos
xconv90 cqp cqn clk90 trim90_0 trim90_1 trim90_2 trim90_3 trim90_4 trim90_5 vdd vss cml2cmos
xconv270 cqn cqp clk270 trim270_0 trim270_1 trim270_2 trim270_3 trim270_4 trim270_5 vdd vss cml2cmos

* The divider and dummy converters sit at mid-scale trim, code 32
xconvdiv cip cin divclk vss vss vss vss vss vdd vdd vss cml2cmos
xconvdummy cqp cqn dummyclk vss vss vss vss vss vdd vdd vss cml2cmos
cdummy dummyclk vss 18f $ 10 fF of wire and about 8 fF of div4_tspc clock gates, so the Q side sees the I side's load

* DIVIDERS
cwdiv divclk vss 10f $ wire
xdiv4 divclk div4 div4b vdd vss div4_tspc
xdiv8 div4 fb_clk rstb vdd vss div8_static

* DETECTOR, PUMP AND FILTER
xrefbuf ref_in refp vdd vss refbuf
xpfd refp fb_clk up upb dn dnb vdd vss pfd
cwref refp vss 20f $ wire
cwfb fb_clk vss 20f $ wire
* The sequencer turns the pump off while vctrl_ref holds vctrl, since the hold can't overpower it.
xcp up upb dn dnb vctrl ibias_cp pump_en cpsel0 cpsel1 vdd vss cp
xlpf vctrl vss lpf
cwvctrl vctrl vss 30f $ wire from the filter to the varactor wells

* VCTRL HOLD AND MONITOR
xvref vctrl hold holdb vlo vmid vhi vdd vss vctrl_ref
xmonlo vctrl vlo mon_clk vctrl_lo monlo_n vdd vss strongarm
xmonhi vctrl vhi mon_clk vctrl_hi monhi_n vdd vss strongarm

* DUTY DETECTORS
xdd0 clk0 avg0 mid0 vdd vss duty_det
xdd90 clk90 avg90 mid90 vdd vss duty_det
xdd180 clk180 avg180 mid180 vdd vss duty_det
xdd270 clk270 avg270 mid270 vdd vss duty_det
xsa0 avg0 mid0 duty_clk duty0 duty0_n vdd vss strongarm
xsa90 avg90 mid90 duty_clk duty90 duty90_n vdd vss strongarm
xsa180 avg180 mid180 duty_clk duty180 duty180_n vdd vss strongarm
xsa270 avg270 mid270 duty_clk duty270 duty270_n vdd vss strongarm

* I-LEADS-Q FLOP
* clk0 carries the flop's clock pin, and each other phase an equal dummy pin.
xiq clk0 clk270 clk90 iq_lead vdd vss iq_flop
xiqdum90 clk90 vdd vss iq_dummy
xiqdum180 clk180 vdd vss iq_dummy
xiqdum270 clk270 vdd vss iq_dummy
.ends donq
