bias_dc -- bias: vmid, vmid_hi, vst and ib_* at VDD 1.14/1.20/1.26 V, power, en-low currents, vst supply rejection at 10 MHz
.include header.spice
.include cells.spice
* Two copies of bias on one swept supply: xon with en high, xoff with en low. Each ib_* output feeds the
* consumer's diode NMOS (W=2u L=1u) through a 0 V ammeter.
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
.control
dc vvdd 1.14 1.26 0.06
meas dc vmid_1v14_v find v(vmid) at=1.14
meas dc vmid_1v20_v find v(vmid) at=1.2
meas dc vmid_1v26_v find v(vmid) at=1.26
meas dc vmidhi_1v14_v find v(vmid_hi) at=1.14
meas dc vmidhi_1v20_v find v(vmid_hi) at=1.2
meas dc vmidhi_1v26_v find v(vmid_hi) at=1.26
meas dc vst_1v14_v find v(vst) at=1.14
meas dc vst_1v20_v find v(vst) at=1.2
meas dc vst_1v26_v find v(vst) at=1.26
meas dc icp_1v20_a find i(vm_cp) at=1.2
meas dc ist_1v20_a find i(vm_st) at=1.2
meas dc ireg_1v20_a find i(vm_reg) at=1.2
meas dc icp_1v14_a find i(vm_cp) at=1.14
meas dc icp_1v26_a find i(vm_cp) at=1.26
meas dc ion_1v20_a find i(vion) at=1.2
meas dc ioff_1v20_a find i(vioff) at=1.2
meas dc icp_off_a find i(vo_cp) at=1.2
meas dc vst_off_v find v(ost) at=1.2
meas dc vmid_off_v find v(omid) at=1.2
let ib_cp_ua = icp_1v20_a*1e6
let ib_st_ua = ist_1v20_a*1e6
let ib_reg_ua = ireg_1v20_a*1e6
let ib_cp_span_pct = 100*(icp_1v26_a-icp_1v14_a)/icp_1v20_a
let vmid_span_mv = 1000*(vmid_1v26_v-vmid_1v14_v)
let vmidhi_minus_vmid_mv = 1000*(vmidhi_1v20_v-vmid_1v20_v)
let p_bias_mw = 1.2*(ion_1v20_a-icp_1v20_a-ist_1v20_a-ireg_1v20_a)*1000
let p_total_mw = 1.2*ion_1v20_a*1000
let i_off_na = ioff_1v20_a*1e9
let ib_cp_off_na = icp_off_a*1e9
echo "ib_cp_ua = $&ib_cp_ua"
echo "ib_st_ua = $&ib_st_ua"
echo "ib_reg_ua = $&ib_reg_ua"
echo "ib_cp_span_pct = $&ib_cp_span_pct"
echo "vmid_span_mv = $&vmid_span_mv"
echo "vmidhi_minus_vmid_mv = $&vmidhi_minus_vmid_mv"
echo "p_bias_mw = $&p_bias_mw"
echo "p_total_mw = $&p_total_mw"
echo "i_off_na = $&i_off_na"
echo "ib_cp_off_na = $&ib_cp_off_na"
* supply rejection, small signal, at 1.2 V

ac dec 10 100k 100meg
meas ac vst_psrr_10mhz_db find vdb(vst) at=10meg
meas ac vmid_psrr_10mhz_db find vdb(vmid) at=10meg
meas ac vst_psrr_1mhz_db find vdb(vst) at=1meg
meas ac vst_psrr_100mhz_db find vdb(vst) at=100meg
.endc
.end
