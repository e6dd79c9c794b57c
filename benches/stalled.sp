PaceGuard output stage through a stalled core supply

* VSTIM first, then VDD at the corner's supply, and a pulse that the reset ends as VDD falls in 1 us to the plateau
.param plateau = 1.0
vstim vstim 0 pwl(0 0 10u 0 60u {vstim})
vdd vdd 0 pwl(0 0 80u 0 100u {vdd} 300u {vdd} 301u {plateau})
vpulse pulse_source 0 pwl(0 0 200u 0 200.01u {vdd} 300u {vdd} 301u 0)
vbalance balance_source 0 0
xpulse_buffer pulse pulse_source vdd 0 sg13g2_buf_1
xbalance_buffer balance_enable balance_source vdd 0 sg13g2_buf_1

* connect the output stage, with the level shifter's own VSTIM current measured
vlevel_stim vstim levelshift_stim 0
xlevelshift vdd levelshift_stim 0 pulse gate pg_levelshift
xpass vstim gate pass_drain pg_pass
vpass_current pass_drain electrode 0
xbalance balance_enable electrode 0 pg_balance

* load the electrode
cblocking electrode tissue 10u
rtissue tissue tissue_store 500
cstore tissue_store 0 10u
rrest tissue 0 1T
cpad electrode 0 5p

* Path switches on the level shifter's own nodes, open at 1e15 Ohm in the product's state. The search closes
* rdetector_off to hold the detector's node low (driver alone) or rdriver_off to hold M6's gate low (detector
* alone), so that each hand-over level is found on the same die.
rdetector_off xlevelshift.detect 0 1e15
rdriver_off xlevelshift.in_n 0 1e15

* Hold each plateau 2 ms from 301 us.
.control
save v(vdd) v(pulse) i(vpass_current) i(vlevel_stim)
let tran_stop = 2.301m
let pulse_end = 301u
let tran_max = 5u
.endc
.include stalled_search.inc
