bias_tran -- bias: vst under the self-test path's load at 62.5 MHz, vst and vmid ripple from 40 mV p-p at 10 MHz on vdd
* xa on a clean supply, loaded on vst from 0.2 us by three toggling flip-flops and six buffers (DL1, PFD2,
* their input buffers and the fb retiming flop); xb unloaded, with the ripple on its vdd from 0.2 us. The
* start-up from en is the bias bench's.
vdda vdda 0 {vdd}
vddb vddb 0 sin({vdd} 0.02 10meg 0.2u)
ven en 0 {vdd}
xa en a_cp a_st a_reg amid amid_hi avst vdda 0 bias
xb en b_cp b_st b_reg bmid bmid_hi bvst vddb 0 bias
xda1 a_cp a_cp 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xda2 a_st a_st 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xda3 a_reg a_reg 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdb1 b_cp b_cp 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdb2 b_st b_st 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdb3 b_reg b_reg 0 0 sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* vst load through a 0 V ammeter, clocked on the rail's own swing
vil avst vstl 0
vclk clk 0 pulse(0 1 0.2u 50p 50p 7.95n 16n)
bck ck 0 v=v(clk)*v(vstl)
xf1 q1 qn1 ck qn1 vstl vstl 0 sg13g2_dfrbp_1
xf2 q2 qn2 ck qn2 vstl vstl 0 sg13g2_dfrbp_1
xf3 q3 qn3 ck qn3 vstl vstl 0 sg13g2_dfrbp_1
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

.control
tran 0.2n 1.2u
meas tran vst_noload_v avg v(avst) from=0.05u to=0.19u
meas tran vmid_v avg v(amid) from=0.05u to=0.19u
meas tran vst_load_v avg v(avst) from=0.4u to=1.2u
meas tran vst_load_min min v(avst) from=0.4u to=1.2u
meas tran i_load avg i(vil) from=0.4u to=1.2u
meas tran i_load_max max i(vil) from=0.4u to=1.2u
meas tran vst_ripple_pp pp v(bvst) from=0.4u to=1.2u
meas tran vmid_ripple_pp pp v(bmid) from=0.4u to=1.2u
let i_load_ua = i_load*1e6
let i_load_peak_ua = i_load_max*1e6
let vst_load_dip_mv = (vst_noload_v-vst_load_min)*1000
let vst_load_shift_mv = (vst_noload_v-vst_load_v)*1000
let vst_ripple_mv = vst_ripple_pp*1000
let vst_rejection_db = 20*log10(vst_ripple_pp/0.04)
let vmid_ripple_mv = vmid_ripple_pp*1000
echo "i_load_ua = $&i_load_ua"
echo "i_load_peak_ua = $&i_load_peak_ua"
echo "vst_load_dip_mv = $&vst_load_dip_mv"
echo "vst_load_shift_mv = $&vst_load_shift_mv"
echo "vst_ripple_mv = $&vst_ripple_mv"
echo "vst_rejection_db = $&vst_rejection_db"
echo "vmid_ripple_mv = $&vmid_ripple_mv"
.endc
.end
