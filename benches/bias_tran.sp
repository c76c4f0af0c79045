bias_tran -- bias: start-up from en, vst under the self-test path's load at 62.5 MHz, vst ripple from 40 mV p-p at 10 MHz on vdd
.include header.spice
.include cells.spice
* xa: clean supply; en rises at 100 ns; from 1.2 us a stand-in load on vst: three toggling flip-flops and a
*     six-buffer chain (DL1, PFD2, their input buffers, the fb retiming flop), clocked at 62.5 MHz.
* xb: same en; vdd carries 40 mV p-p at 10 MHz from 1.2 us; vst unloaded.
vdda vdda 0 {vdd}
vddb vddb 0 sin({vdd} 0.02 10meg 1.2u)
ven en 0 pwl(0 0 100n 0 120n {vdd})
xa en a_cp a_st a_reg amid amid_hi avst vdda 0 bias
xb en b_cp b_st b_reg bmid bmid_hi bvst vddb 0 bias
xda1 a_cp a_cp 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xda2 a_st a_st 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xda3 a_reg a_reg 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdb1 b_cp b_cp 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdb2 b_st b_st 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdb3 b_reg b_reg 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* load on avst (through a 0 V ammeter), clock 0..0.95 V
vil avst vstl 0
vck ck 0 pulse(0 0.95 1.2u 50p 50p 7.95n 16n)
vrb rb 0 0.95
xf1 q1 qn1 ck qn1 rb vstl 0 sg13g2_dfrbp_1
xf2 q2 qn2 ck qn2 rb vstl 0 sg13g2_dfrbp_1
xf3 q3 qn3 ck qn3 rb vstl 0 sg13g2_dfrbp_1
xb1 b1 ck vstl 0 sg13g2_buf_2
xb2 b2 b1 vstl 0 sg13g2_buf_2
xb3 b3 b2 vstl 0 sg13g2_buf_2
xb4 b4 b3 vstl 0 sg13g2_buf_2
xb5 b5 b4 vstl 0 sg13g2_buf_2
xb6 b6 b5 vstl 0 sg13g2_buf_2
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f
cb6 b6 0 20f
.option method=trap
.tran 0.2n 3u
.control
run
meas tran vst_noload_v avg v(avst) from=1.0u to=1.19u
meas tran vmid_tr_v avg v(amid) from=1.0u to=1.19u
meas tran t_vst_90pct when v(avst)=0.84 rise=1
meas tran t_vmid_1mv when v(amid)=0.721 fall=last
meas tran vst_load_v avg v(avst) from=2u to=2.992u
meas tran vst_load_pp pp v(avst) from=2u to=2.992u
meas tran vst_load_min min v(avst) from=2u to=2.992u
meas tran i_load avg i(vil) from=2u to=2.992u
meas tran i_load_peak max i(vil) from=2u to=2.992u
meas tran vst_ripple_pp pp v(bvst) from=2u to=3u
meas tran vmid_ripple_pp pp v(bmid) from=2u to=3u
let t_start_vst_ns = (t_vst_90pct-100n)*1e9
let t_settle_vmid_ns = (t_vmid_1mv-100n)*1e9
let i_load_ua = i_load*1e6
let i_load_peak_ua = i_load_peak*1e6
let vst_load_dip_mv = (vst_noload_v-vst_load_min)*1000
let vst_load_shift_mv = (vst_noload_v-vst_load_v)*1000
let vst_ripple_mv = vst_ripple_pp*1000
let vst_rejection_db = 20*log10(vst_ripple_pp/0.04)
let vmid_ripple_mv = vmid_ripple_pp*1000
echo "t_start_vst_ns = $&t_start_vst_ns"
echo "t_settle_vmid_ns = $&t_settle_vmid_ns"
echo "i_load_ua = $&i_load_ua"
echo "i_load_peak_ua = $&i_load_peak_ua"
echo "vst_load_dip_mv = $&vst_load_dip_mv"
echo "vst_load_shift_mv = $&vst_load_shift_mv"
echo "vst_ripple_mv = $&vst_ripple_mv"
echo "vst_rejection_db = $&vst_rejection_db"
echo "vmid_ripple_mv = $&vmid_ripple_mv"
.endc
.end
