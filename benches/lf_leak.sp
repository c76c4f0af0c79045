lf_leak -- lf: held vctrl drift over one 262 us count (2 to 263 us) with the preset open, and the leakage current out of vc1
* three filters charged to vmid - 0.1 V, vmid and vmid + 0.1 V (about the window's edges) through
* switches that open at 1 us; three more copies with vc1 forced, through ammeters, read the current
vdd vdd 0 {vdd}
ven en 0 {vdd}
xb en ib_cp ib_st ib_reg vmid vmid_hi vst vdd 0 bias
xlcp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=4u m=16
xlst ib_st ib_st 0 0 sg13_lv_nmos w=0.3u l=0.3u m=2
xlrg ib_reg ib_reg 0 0 sg13_lv_nmos w=4u l=2u
vpre preset_b 0 {vdd}
xdpre preset preset_b vdd 0 sg13g2_inv_1

* targets
elow low 0 vol='v(vmid)-0.1'
emid mid 0 vol='v(vmid)'
ehigh high 0 vol='v(vmid)+0.1'

* held copies
vload load 0 pwl(0 1 1u 1 1.01u 0)
.model charge sw vt=0.5 vh=0.1 ron=100 roff=1e15
sa1 low ca load 0 charge
sb1 mid cb load 0 charge
sc1 high cc load 0 charge
xa ta ca vmid vmid_hi preset preset vdd 0 lf
xh tb cb vmid vmid_hi preset preset vdd 0 lf
xc tc cc vmid vmid_hi preset preset vdd 0 lf

* forced copies
vd low cd 0
ve mid ce 0
vf high cf 0
xd td cd vmid vmid_hi preset preset vdd 0 lf
xe te ce vmid vmid_hi preset preset vdd 0 lf
xf tf cf vmid vmid_hi preset preset vdd 0 lf

.control
tran 0.5u 263u
* current the block draws out of vc1, positive discharges the filter
meas tran i_low avg i(vd) from=200u to=263u
meas tran i_mid avg i(ve) from=200u to=263u
meas tran i_high avg i(vf) from=200u to=263u
meas tran va0 find v(ta) at=2u
meas tran va1 find v(ta) at=263u
meas tran vb0 find v(tb) at=2u
meas tran vb1 find v(tb) at=263u
meas tran vc0 find v(tc) at=2u
meas tran vc1 find v(tc) at=263u
meas tran vmid_v find v(vmid) at=263u
let ileak_low_na = i_low*1e9
let ileak_mid_na = i_mid*1e9
let ileak_high_na = i_high*1e9
let drift_low_mv = (va1-va0)*1000
let drift_mid_mv = (vb1-vb0)*1000
let drift_high_mv = (vc1-vc0)*1000
let drifts = vector(3)
let drifts[0] = abs(drift_low_mv)
let drifts[1] = abs(drift_mid_mv)
let drifts[2] = abs(drift_high_mv)
let drift_max_mv = vecmax(drifts)
echo "ileak_low_na = $&ileak_low_na"
echo "ileak_mid_na = $&ileak_mid_na"
echo "ileak_high_na = $&ileak_high_na"
echo "drift_low_mv = $&drift_low_mv"
echo "drift_mid_mv = $&drift_mid_mv"
echo "drift_high_mv = $&drift_high_mv"
echo "drift_max_mv = $&drift_max_mv"
.endc
.end
