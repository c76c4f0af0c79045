lf_leak -- lf: held vctrl drift over one 262 us count with preset low, and leakage current into vc1 (run at slow: 125 C)
.include header.spice
.include cells.spice
* Three filters held at 0.30, 0.72 and 0.84 V (bottom, preset point, top of the control window),
* preset and preset_hi low; vmid/vmid_hi stand in for bias. Three more copies have vc1 forced by a
* source, which reads the leakage current.
vdd vdd 0 {vdd}
vmid vmid 0 0.72
vmidhi vmid_hi 0 0.77
xa ta ca vmid vmid_hi 0 0 vdd 0 lf
xb tb cb vmid vmid_hi 0 0 vdd 0 lf
xc tc cc vmid vmid_hi 0 0 vdd 0 lf
.ic v(ta)=0.30 v(ca)=0.30 v(tb)=0.72 v(cb)=0.72 v(tc)=0.84 v(cc)=0.84
xd td cd vmid vmid_hi 0 0 vdd 0 lf
xe te ce vmid vmid_hi 0 0 vdd 0 lf
xf tf cf vmid vmid_hi 0 0 vdd 0 lf
vd cd 0 0.30
ve ce 0 0.72
vf cf 0 0.84
.option method=trap
.tran 0.5u 262u
.control
op
* current the block draws out of vc1 (positive discharges the filter)
let ileak_030_na = -i(vd)*1e9
let ileak_072_na = -i(ve)*1e9
let ileak_084_na = -i(vf)*1e9
echo "ileak_030_na = $&ileak_030_na"
echo "ileak_072_na = $&ileak_072_na"
echo "ileak_084_na = $&ileak_084_na"
run
meas tran va0 find v(ta) at=1u
meas tran va1 find v(ta) at=262u
meas tran vb0 find v(tb) at=1u
meas tran vb1 find v(tb) at=262u
meas tran vc0 find v(tc) at=1u
meas tran vc1 find v(tc) at=262u
let drift_030_mv = (va1-va0)*1000
let drift_072_mv = (vb1-vb0)*1000
let drift_084_mv = (vc1-vc0)*1000
echo "drift_030_mv = $&drift_030_mv"
echo "drift_072_mv = $&drift_072_mv"
echo "drift_084_mv = $&drift_084_mv"
.endc
.end
