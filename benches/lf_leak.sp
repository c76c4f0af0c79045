lf_leak -- lf: held vctrl drift over one 262 us count with the preset open, and the leakage into vc1 (run at slow: 125 C)
.include header.spice
.include cells.spice
* Three filters held at 0.76, 0.88 and 0.99 V (bottom, vmid and top of the control window at slow) with
* preset and preset_hi low; vmid and vmid_hi from the bias block. Three more copies have vc1 forced by a
* source, which reads the leakage current.
vdd vdd 0 {vdd}
ven en 0 {vdd}
xb en ib_cp ib_st ib_reg vmid vmid_hi vst vdd 0 bias
xlcp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=4u m=16
xlst ib_st ib_st 0 0 sg13_lv_nmos w=0.3u l=0.3u m=2
xlrg ib_reg ib_reg 0 0 sg13_lv_nmos w=4u l=2u
vpre preset_b 0 {vdd}
xdpre preset preset_b vdd 0 sg13g2_inv_1

xa ta ca vmid vmid_hi preset preset vdd 0 lf
xh tb cb vmid vmid_hi preset preset vdd 0 lf
xc tc cc vmid vmid_hi preset preset vdd 0 lf
.ic v(ta)=0.76 v(ca)=0.76 v(tb)=0.88 v(cb)=0.88 v(tc)=0.99 v(cc)=0.99
xd td cd vmid vmid_hi preset preset vdd 0 lf
xe te ce vmid vmid_hi preset preset vdd 0 lf
xf tf cf vmid vmid_hi preset preset vdd 0 lf
vd cd 0 0.76
ve ce 0 0.88
vf cf 0 0.99
.option method=trap
.tran 0.5u 262u
.control
op
* current the block draws out of vc1 (positive discharges the filter)
let ileak_076_na = -i(vd)*1e9
let ileak_088_na = -i(ve)*1e9
let ileak_099_na = -i(vf)*1e9
echo "ileak_076_na = $&ileak_076_na"
echo "ileak_088_na = $&ileak_088_na"
echo "ileak_099_na = $&ileak_099_na"
run
meas tran va0 find v(ta) at=1u
meas tran va1 find v(ta) at=262u
meas tran vb0 find v(tb) at=1u
meas tran vb1 find v(tb) at=262u
meas tran vc0 find v(tc) at=1u
meas tran vc1 find v(tc) at=262u
let drift_076_mv = (va1-va0)*1000
let drift_088_mv = (vb1-vb0)*1000
let drift_099_mv = (vc1-vc0)*1000
echo "drift_076_mv = $&drift_076_mv"
echo "drift_088_mv = $&drift_088_mv"
echo "drift_099_mv = $&drift_099_mv"
.endc
.end
