lf_preset -- lf: preset from 0 V to vmid and vmid_hi (settling, error, held step), release step, amplifier power, R, C1, C2
* vmid and vmid_hi from the bias block; preset rises at 100 ns with vc1 and vctrl at 0 V, preset_hi is high
* from 2 to 3.5 us, preset falls at 5 us
vdd vdd 0 {vdd}
ven en 0 {vdd}
xb en ib_cp ib_st ib_reg vmid vmid_hi vst vdd 0 bias
xlcp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=4u m=16
xlst ib_st ib_st 0 0 sg13_lv_nmos w=0.3u l=0.3u m=2
xlrg ib_reg ib_reg 0 0 sg13_lv_nmos w=4u l=2u

* controls through kit inverters
vpre preset_b 0 pwl(0 {vdd} 100n {vdd} 120n 0 5u 0 5.02u {vdd})
xdpre preset preset_b vdd 0 sg13g2_inv_1
vphi preset_hi_b 0 pwl(0 {vdd} 2u {vdd} 2.02u 0 3.5u 0 3.52u {vdd})
xdphi preset_hi preset_hi_b vdd 0 sg13g2_inv_1

vil vdd vddl 0
xl vctrl vc1 vmid vmid_hi preset preset_hi vddl 0 lf
.ic v(vc1)=0 v(vctrl)=0

* R, C1, C2: a second copy held open, vctrl 10 mV above vc1 at vmid (R from the dc current), both sides
* driven with the same 1 V ac so that each source's ac current is jwC1 or jwC2 alone
xr vr2 vr1 vmid vmid_hi 0 0 vdd 0 lf
emid rmid 0 vmid 0 1
vr2 vr2 rmid dc 0.01 ac 1
vr1 vr1 rmid dc 0 ac 1
.tran 1n 6u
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
meas tran vmid_v avg v(vmid) from=1.8u to=2u
meas tran vmid_hi_v avg v(vmid_hi) from=3.3u to=3.5u
meas tran vc1_lo avg v(vc1) from=1.8u to=2u
meas tran vctrl_lo avg v(vctrl) from=1.8u to=2u
meas tran vc1_hi avg v(vc1) from=3.3u to=3.5u
meas tran vctrl_hi avg v(vctrl) from=3.3u to=3.5u
meas tran vctrl_back avg v(vctrl) from=4.8u to=5u
meas tran vctrl_released avg v(vctrl) from=5.5u to=6u
meas tran vc1_peak max v(vc1) from=0.1u to=2u
meas tran i_preset avg i(vil) from=1.5u to=2u
meas tran i_idle avg i(vil) from=5.5u to=6u
meas tran vdd_v avg v(vdd) from=5.5u to=6u

* settling: the last time each node is more than 5 mV from its target
let e_lo = abs(v(vc1)-v(vmid))
let e_lo_ctrl = abs(v(vctrl)-v(vmid))
let e_hi = abs(v(vc1)-v(vmid_hi))
meas tran t_lo when e_lo=5m fall=last from=0.1u to=2u
meas tran t_lo_ctrl when e_lo_ctrl=5m fall=last from=0.1u to=2u
meas tran t_hi when e_hi=5m fall=last from=2u to=3.5u
meas tran t_back when e_lo=5m fall=last from=3.5u to=5u
let t_settle_ns = (t_lo-100n)*1e9
let t_settle_vctrl_ns = (t_lo_ctrl-100n)*1e9
let t_settle_hi_ns = (t_hi-2u)*1e9
let t_settle_back_ns = (t_back-3.5u)*1e9

let err_vmid_mv = (vc1_lo-vmid_v)*1000
let err_vmid_vctrl_mv = (vctrl_lo-vmid_v)*1000
let err_vmidhi_mv = (vc1_hi-vmid_hi_v)*1000
let err_vmidhi_vctrl_mv = (vctrl_hi-vmid_hi_v)*1000
let preset_step_mv = (vctrl_hi-vctrl_lo)*1000
let ladder_step_mv = (vmid_hi_v-vmid_v)*1000
let step_error_pct = 100*(preset_step_mv-ladder_step_mv)/ladder_step_mv
let overshoot_mv = (vc1_peak-vmid_v)*1000
let release_step_mv = (vctrl_released-vctrl_back)*1000
let p_preset_uw = i_preset*vdd_v*1e6
let p_idle_uw = i_idle*vdd_v*1e6
echo "t_settle_ns = $&t_settle_ns"
echo "t_settle_vctrl_ns = $&t_settle_vctrl_ns"
echo "t_settle_hi_ns = $&t_settle_hi_ns"
echo "t_settle_back_ns = $&t_settle_back_ns"
echo "err_vmid_mv = $&err_vmid_mv"
echo "err_vmid_vctrl_mv = $&err_vmid_vctrl_mv"
echo "err_vmidhi_mv = $&err_vmidhi_mv"
echo "err_vmidhi_vctrl_mv = $&err_vmidhi_vctrl_mv"
echo "preset_step_mv = $&preset_step_mv"
echo "ladder_step_mv = $&ladder_step_mv"
echo "step_error_pct = $&step_error_pct"
echo "overshoot_mv = $&overshoot_mv"
echo "release_step_mv = $&release_step_mv"
echo "p_preset_uw = $&p_preset_uw"
echo "p_idle_uw = $&p_idle_uw"
.endc
.end
