reg_tb -- regulator at typ: DC tracking vctrl 0.3..1.2 V, clamp level, dropout, quiescent power, 20 mV step, vdd rejection, enable, pulsed load
* Stand-in load (bench only): 700 Ohm to vss plus a 1 GHz pulsed current of 1 mA peak (400 ps wide, 0.4 mA mean).
* Step budget: step transient 300 ns at <= 20 ps (15 k steps); pulsed-load transient 200 ns at <= 5 ps (40 k steps);
* enable transient 1.4 us at <= 100 ps (14 k steps).
.include header.spice
.include cells.spice

vsup vdd 0 dc {vdd} ac 0
* stand-in for the bias block: 10 uA at typ; like bias it scales as 1/R of rppd at the other corners
iib vdd ib_reg dc {10u*260/rsh_rppd}
ven en 0 dc {vdd} pulse({vdd} 0 1 1n 1n 200n 2)
vvctrl vctrl 0 dc 0.72 ac 0 pulse(0.70 0.72 50n 10p 10p 1 2)
xreg vctrl vreg en ib_reg vdd 0 reg
vmeas vreg vl dc 0
rload vl 0 700
iload vl 0 dc 0 pulse(0 0 0 50p 50p 400p 1n)

.option method=trap
.control
set filetype=ascii
* ---- quiescent current at vctrl = vmid (0.72 V), load current not counted (bias 10 uA and the 250 uA bleed are) ----
op
let vdd0 = v(vdd)
set vddv = $&vdd0
let iq = -i(vsup) - i(vmeas)
let iq_ua = 1e6*iq
let pq_mw = 1e3 * {vdd} * iq
echo "reg_vreg_at_vmid_v = $&v(vreg)"
echo "reg_quiescent_ua = $&iq_ua"
echo "reg_quiescent_mw = $&pq_mw"
* ---- DC tracking and clamp ----
dc vvctrl 0.30 1.20 0.005
let err = v(vreg) - v(vctrl)
meas dc reg_err_030_v find err at=0.30
meas dc reg_err_050_v find err at=0.50
meas dc reg_err_072_v find err at=0.72
meas dc reg_err_077_v find err at=0.77
meas dc reg_err_080_v find err at=0.80
meas dc reg_err_084_v find err at=0.84
meas dc reg_errmax_v max err from=0.30 to=0.77
meas dc reg_errmin_v min err from=0.30 to=0.77
meas dc reg_vclamp_v find v(vreg) at=1.195
meas dc reg_vreg_max_v max v(vreg) from=0.30 to=1.20
wrdata reg_dc.txt v(vreg) err
* ---- dropout: vdd 1.04 V, vctrl at vdd -> vreg should sit at the clamp ----
alter vsup dc=1.04
alter vvctrl dc=1.04
op
echo "reg_dropout_vreg_v = $&v(vreg)"
alter vsup dc=$vddv
alter vvctrl dc=0.72
* ---- closed-loop AC vctrl -> vreg at vmid ----
alter @vvctrl[acmag] = 1
ac dec 40 100k 3g
let hcl = db(v(vreg))
meas ac reg_hcl_peak_db max hcl
meas ac reg_f3db_hz when hcl=-3 fall=1
wrdata reg_ac_cl.txt hcl
* ---- vdd -> vreg at vmid ----
alter @vvctrl[acmag] = 0
alter @vsup[acmag] = 1
ac dec 40 100k 3g
let hps = db(v(vreg))
meas ac reg_psr_1mhz_db find hps at=1e6
meas ac reg_psr_10mhz_db find hps at=1e7
meas ac reg_psr_100mhz_db find hps at=1e8
meas ac reg_psr_max_db max hps
wrdata reg_ac_psr.txt hps
alter @vsup[acmag] = 0
* ---- 20 mV step 0.70 -> 0.72 V, resistive load ----
tran 20p 300n 0 20p
meas tran reg_v0_step find v(vreg) at=49n
meas tran reg_v1_step find v(vreg) at=299n
let vlo = reg_v0_step + 0.1*(reg_v1_step - reg_v0_step)
let vhi = reg_v0_step + 0.9*(reg_v1_step - reg_v0_step)
meas tran reg_t10 when v(vreg)=vlo rise=1 from=50n
meas tran reg_t90 when v(vreg)=vhi rise=1 from=50n
meas tran reg_vpk_step max v(vreg) from=50n to=299n
let tr_ns = (reg_t90 - reg_t10)*1e9
let fpole_mhz = 350/tr_ns
let ovs_pct = 100*(reg_vpk_step - reg_v1_step)/(reg_v1_step - reg_v0_step)
echo "reg_rise_10_90_ns = $&tr_ns"
echo "reg_step_pole_mhz = $&fpole_mhz"
echo "reg_step_overshoot_pct = $&ovs_pct"
wrdata reg_step.txt v(vreg)
* ---- pulsed load at vmid: 1 GHz, 1 mA peak on top of 700 Ohm ----
alter @iload[pulse] = [ 0 1m 0 50p 50p 400p 1n ]
alter @vvctrl[pulse] = [ 0.72 0.72 0 10p 10p 1 2 ]
tran 5p 200n 0 5p
meas tran reg_pl_mean_v avg v(vreg) from=150n to=200n
meas tran reg_pl_max_v max v(vreg) from=150n to=200n
meas tran reg_pl_min_v min v(vreg) from=150n to=200n
let rip_mv = 1e3*(reg_pl_max_v - reg_pl_min_v)
let plerr_mv = 1e3*(reg_pl_mean_v - 0.72)
echo "reg_pl_ripple_pp_mv = $&rip_mv"
echo "reg_pl_mean_error_mv = $&plerr_mv"
alter @iload[pulse] = [ 0 0 0 50p 50p 400p 1n ]
* ---- enable: en falls at 200 ns (vreg to vss), rises at 400 ns (vreg back to vctrl) ----
alter @ven[pulse] = [ $vddv 0 200n 1n 1n 200n 1 ]
tran 100p 1.4u 0 100p
meas tran reg_off_vreg_v find v(vreg) at=390n
meas tran reg_on_vreg_v find v(vreg) at=1.39u
meas tran reg_t_on when v(vreg)=0.70 rise=1 from=400n
let ton_ns = (reg_t_on - 400n)*1e9
echo "reg_turn_on_ns = $&ton_ns"
.endc
.end
