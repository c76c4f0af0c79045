lf_preset -- lf: preset of 80 pF from 0 V to vmid (settling time, error), step to vmid_hi, release step, follower power, R, C1, C2
.include header.spice
.include cells.spice
* vmid/vmid_hi stand in for bias (ideal); preset rises at 100 ns with preset_hi low, preset_hi rises at 2 us,
* preset falls at 4 us. vc1 and vctrl start at 0 V.
vdd vdd 0 {vdd}
vil vdd vddl 0
vmid vmid 0 0.72
vmidhi vmid_hi 0 0.77
vpre preset 0 pwl(0 0 100n 0 120n {vdd} 4u {vdd} 4.02u 0)
vphi preset_hi 0 pwl(0 0 2u 0 2.02u {vdd})
xl vctrl vc1 vmid vmid_hi preset preset_hi vddl 0 lf
* R, C1, C2 check: a second copy with vctrl and vc1 forced 10 mV apart (R from the dc current), preset low;
* both sides driven with the same 1 V ac, so each source's ac current is jwC1 or jwC2 alone
xr vr2 vr1 vmid vmid_hi 0 0 vdd 0 lf
vr2 vr2 0 dc 0.73 ac 1
vr1 vr1 0 dc 0.72 ac 1
.ic v(vc1)=0 v(vctrl)=0
.option method=trap
.tran 1n 6u uic
.control
op
let r_ohm = 0.01/(-i(vr2))
echo "r_ohm = $&r_ohm"
ac lin 3 0.9meg 1.1meg
let ic1 = mag(vr1#branch)
let ic2 = mag(vr2#branch)
meas ac i_c1 find ic1 at=1meg
meas ac i_c2 find ic2 at=1meg
let c1_pf = i_c1/(2*3.14159265*1e6)*1e12
let c2_pf = i_c2/(2*3.14159265*1e6)*1e12
echo "c1_pf = $&c1_pf"
echo "c2_pf = $&c2_pf"
run
meas tran t_vc1_in5mv when v(vc1)=0.715 rise=1
meas tran t_vctrl_in5mv when v(vctrl)=0.715 rise=1
meas tran vc1_at_1us find v(vc1) at=1.1u
meas tran vctrl_at_1us find v(vctrl) at=1.1u
meas tran vc1_end_lo avg v(vc1) from=1.8u to=2u
meas tran vctrl_max_lo max v(vctrl) from=0.1u to=2u
meas tran vc1_max_lo max v(vc1) from=0.1u to=2u
meas tran t_hi_in5mv when v(vc1)=0.765 rise=1
meas tran vc1_end_hi avg v(vc1) from=3.8u to=4u
meas tran vctrl_end_hi avg v(vctrl) from=3.8u to=4u
meas tran vctrl_after avg v(vctrl) from=5.5u to=6u
meas tran vc1_after avg v(vc1) from=5.5u to=6u
meas tran i_preset avg i(vil) from=1.5u to=2u
meas tran i_idle avg i(vil) from=5.5u to=6u
meas tran vdd_v avg v(vdd) from=5.5u to=6u
let t_settle_ns = (t_vc1_in5mv-100n)*1e9
let t_settle_vctrl_ns = (t_vctrl_in5mv-100n)*1e9
let err_vmid_mv = (vc1_end_lo-0.72)*1000
let overshoot_mv = (vc1_max_lo-0.72)*1000
let vctrl_overshoot_mv = (vctrl_max_lo-0.72)*1000
let err_vmid_1us_mv = (vc1_at_1us-0.72)*1000
let t_settle_hi_ns = (t_hi_in5mv-2u)*1e9
let err_vmidhi_mv = (vc1_end_hi-0.77)*1000
let release_step_mv = (vctrl_after-vctrl_end_hi)*1000
let p_preset_uw = i_preset*vdd_v*1e6
let p_idle_nw = i_idle*vdd_v*1e9
echo "t_settle_ns = $&t_settle_ns"
echo "t_settle_vctrl_ns = $&t_settle_vctrl_ns"
echo "err_vmid_1us_mv = $&err_vmid_1us_mv"
echo "err_vmid_mv = $&err_vmid_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "vctrl_overshoot_mv = $&vctrl_overshoot_mv"
echo "t_settle_hi_ns = $&t_settle_hi_ns"
echo "err_vmidhi_mv = $&err_vmidhi_mv"
echo "release_step_mv = $&release_step_mv"
echo "p_preset_uw = $&p_preset_uw"
echo "p_idle_nw = $&p_idle_nw"
.endc
.end
