reg_tb -- regulator at vmid: tracking error over vctrl, clamp, headroom, quiescent power, vctrl to vreg and vdd to vreg transfers, 20 mV step, pulsed load, enable
* the load is a stand-in: 2 kOhm to vss, about the ring's 0.41 mA at vmid, and a 1 GHz current of 1 mA peak,
* 400 ps wide, in the pulsed-load run. vctrl is vmid from the bias block plus the offset of vvctrl; the bias runs on its own supply.
vsup vdd 0 dc {vdd} ac 0
vsupb vddb 0 {vdd}
vbias_en bias_en 0 {vdd}
xb bias_en ib_cp ib_st ib_reg vmid vmid_hi vst vddb 0 bias
xlcp ib_cp ib_cp 0 0 sg13_lv_nmos w=1u l=4u m=16
xlst ib_st ib_st 0 0 sg13_lv_nmos w=0.3u l=0.3u m=2
emid vm 0 vmid 0 1
ven en 0 dc {vdd} pulse({vdd} 0 1 1n 1n 200n 2)
vvctrl vctrl vm dc 0 ac 0 pulse(-0.02 0 50n 10p 10p 1 2)
xreg vctrl vreg en ib_reg vdd 0 reg
vmeas vreg vl dc 0
rload vl 0 2k
iload vl 0 dc 0 pulse(0 0 0 50p 50p 400p 1n)

.control
* quiescent at vmid, load current not counted
op
let vddv = v(vdd)
set vdd = "$&vddv"
let vmv = v(vmid)
set vmid = "$&vmv"
let iq = -i(vsup) - i(vmeas)
let quiescent_ua = 1e6*iq
let quiescent_mw = 1e3*vddv*iq
let vreg_at_vmid_v = v(vreg)
let error_at_vmid_mv = 1e3*(v(vreg)-v(vctrl))
let headroom_v = vddv - v(vreg)
echo "vmid_v = $vmid"
echo "vreg_at_vmid_v = $&vreg_at_vmid_v"
echo "error_at_vmid_mv = $&error_at_vmid_mv"
echo "headroom_v = $&headroom_v"
echo "quiescent_ua = $&quiescent_ua"
echo "quiescent_mw = $&quiescent_mw"

* tracking from 0.3 V below vmid to 0.6 V above it, and the clamp with vctrl at vdd
dc vvctrl -0.3 0.6 0.005
let err = v(vreg) - v(vctrl)
let vlow = $vmid - 0.1
let vhigh = $vmid + 0.1
let vhi5 = $vmid + 0.05
meas dc err_minus_100mv find err when v(vctrl)=$&vlow
meas dc err_plus_50mv find err when v(vctrl)=$&vhi5
meas dc err_plus_100mv find err when v(vctrl)=$&vhigh
meas dc clamp_vreg find v(vreg) when v(vctrl)=$vdd
let error_minus_100mv_mv = 1e3*err_minus_100mv
let error_plus_50mv_mv = 1e3*err_plus_50mv
let error_plus_100mv_mv = 1e3*err_plus_100mv
let clamp_v = clamp_vreg
echo "error_minus_100mv_mv = $&error_minus_100mv_mv"
echo "error_plus_50mv_mv = $&error_plus_50mv_mv"
echo "error_plus_100mv_mv = $&error_plus_100mv_mv"
echo "clamp_v = $&clamp_v"

* vctrl to vreg, then vdd to vreg
alter @vvctrl[acmag] = 1
ac dec 20 100k 3g
let hcl = db(v(vreg))
let hrel = hcl - hcl[0]
meas ac dc_gain_db find hcl at=100k
meas ac peak_db max hrel
meas ac f3db_hz when hrel=-3 fall=1
let f3db_mhz = f3db_hz/1e6
echo "f3db_mhz = $&f3db_mhz"
alter @vvctrl[acmag] = 0
alter @vsup[acmag] = 1
ac dec 20 100k 3g
let hps = db(v(vreg))
meas ac psr_1mhz_db find hps at=1e6
meas ac psr_10mhz_db find hps at=1e7
meas ac psr_100mhz_db find hps at=1e8
meas ac psr_max_db max hps
alter @vsup[acmag] = 0

* 20 mV step into the resistive load
tran 20p 250n 0 20p
meas tran v0_step find v(vreg) at=49n
meas tran v1_step find v(vreg) at=249n
let vlo = v0_step + 0.1*(v1_step - v0_step)
let vhi = v0_step + 0.9*(v1_step - v0_step)
meas tran t10 when v(vreg)=vlo rise=1 from=50n
meas tran t90 when v(vreg)=vhi rise=1 from=50n
meas tran vpk_step max v(vreg) from=50n to=249n
let rise_ns = (t90 - t10)*1e9
let step_pole_mhz = 350/rise_ns
let overshoot_pct = 100*(vpk_step - v1_step)/(v1_step - v0_step)
echo "rise_ns = $&rise_ns"
echo "step_pole_mhz = $&step_pole_mhz"
echo "overshoot_pct = $&overshoot_pct"

* pulsed load at vmid
alter @iload[pulse] = [ 0 1m 0 50p 50p 400p 1n ]
alter @vvctrl[pulse] = [ 0 0 0 10p 10p 1 2 ]
tran 5p 100n 0 5p
meas tran pl_mean avg v(vreg) from=70n to=100n
meas tran pl_max max v(vreg) from=70n to=100n
meas tran pl_min min v(vreg) from=70n to=100n
meas tran pl_vm avg v(vm) from=70n to=100n
let load_ripple_mv = 1e3*(pl_max - pl_min)
let load_error_mv = 1e3*(pl_mean - pl_vm)
echo "load_ripple_mv = $&load_ripple_mv"
echo "load_error_mv = $&load_error_mv"
alter @iload[pulse] = [ 0 0 0 50p 50p 400p 1n ]

* en falls at 200 ns and rises at 400 ns
alter @ven[pulse] = [ $vdd 0 200n 1n 1n 200n 1 ]
tran 100p 1.2u 0 100p
meas tran off_vreg find v(vreg) at=390n
meas tran on_vreg find v(vreg) at=1.19u
let v97 = 0.97*on_vreg
meas tran t_on when v(vreg)=$&v97 rise=1 from=400n
let off_mv = 1e3*off_vreg
let turn_on_ns = (t_on - 400n)*1e9
echo "off_mv = $&off_mv"
echo "turn_on_ns = $&turn_on_ns"
.endc
.end
