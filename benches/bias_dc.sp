bias_dc -- bias: vmid, vmid_hi, vst and ib_* over the supply range, power, en-low currents, vst supply rejection
* xon enabled, xoff with en low, each ib_* output into its consumer's diode through a 0 V ammeter
vvdd vdd 0 dc {vdd} ac 1
vion vdd vdd_on 0
vioff vdd vdd_off 0
xon vdd_on a_cp a_st a_reg vmid vmid_hi vst vdd_on 0 bias
vm_cp a_cp d_cp 0
vm_st a_st d_st 0
vm_reg a_reg d_reg 0
xd_cp d_cp d_cp 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd_st d_st d_st 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xd_reg d_reg d_reg 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xoff 0 o_cp o_st o_reg omid omid_hi ost vdd_off 0 bias
vo_cp o_cp e_cp 0
xe_cp e_cp e_cp 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xe_st o_st o_st 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xe_reg o_reg o_reg 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* the whole supply range at the corner's process and temperature, then small signal at its vdd
.control
op
let vnom = v(vdd)
set vn = "$&vnom"
dc vvdd 1.14 1.26 0.01
meas dc vmid_v find v(vmid) at=$vn
meas dc vmid_hi_v find v(vmid_hi) at=$vn
meas dc vst_v find v(vst) at=$vn
meas dc vmid_low_supply find v(vmid) at=1.14
meas dc vmid_high_supply find v(vmid) at=1.26
meas dc vst_low_supply find v(vst) at=1.14
meas dc vst_high_supply find v(vst) at=1.26
meas dc icp find i(vm_cp) at=$vn
meas dc ist find i(vm_st) at=$vn
meas dc ireg find i(vm_reg) at=$vn
meas dc icp_low_supply find i(vm_cp) at=1.14
meas dc icp_high_supply find i(vm_cp) at=1.26
meas dc ion find i(vion) at=$vn
meas dc ioff find i(vioff) at=$vn
meas dc icp_off find i(vo_cp) at=$vn
meas dc ost find v(ost) at=$vn
meas dc omid find v(omid) at=$vn
let ib_cp_ua = icp*1e6
let ib_st_ua = ist*1e6
let ib_reg_ua = ireg*1e6
let ib_cp_span_pct = 100*(icp_high_supply-icp_low_supply)/icp
let vmid_span_mv = 1000*(vmid_high_supply-vmid_low_supply)
let vst_span_mv = 1000*(vst_high_supply-vst_low_supply)
let ladder_step_mv = 1000*(vmid_hi_v-vmid_v)
let p_bias_mw = $vn * (ion-icp-ist-ireg)*1000
let p_total_mw = $vn * ion*1000
let i_off_na = ioff*1e9
let ib_cp_off_na = icp_off*1e9
let vst_off_mv = ost*1000
let vmid_off_mv = omid*1000
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_st_ua = $&ib_st_ua"
echo "ib_reg_ua = $&ib_reg_ua"
echo "ib_cp_span_pct = $&ib_cp_span_pct"
echo "vmid_span_mv = $&vmid_span_mv"
echo "vst_span_mv = $&vst_span_mv"
echo "ladder_step_mv = $&ladder_step_mv"
echo "p_bias_mw = $&p_bias_mw"
echo "p_total_mw = $&p_total_mw"
echo "i_off_na = $&i_off_na"
echo "ib_cp_off_na = $&ib_cp_off_na"
echo "vst_off_mv = $&vst_off_mv"
echo "vmid_off_mv = $&vmid_off_mv"

* supply rejection
ac dec 10 100k 100meg
meas ac vst_psrr_1mhz_db find vdb(vst) at=1meg
meas ac vst_psrr_10mhz_db find vdb(vst) at=10meg
meas ac vst_psrr_100mhz_db find vdb(vst) at=100meg
meas ac vmid_psrr_10mhz_db find vdb(vmid) at=10meg
.endc
.end
