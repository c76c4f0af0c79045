obuf_tb -- obuf (typ; thresholds at 0.6 V = vdd/2): duty cycle, rise/fall times, delay and supply power at 1 GHz into 200 fF; en low forces clk_out low
.include header.spice
.include cells.spice
* ck: an ideal 1 GHz 50 % square through two kit inverters (realistic edges, ~full swing).
* en high until 20 ns, low 20..26 ns, high again. clk_out loaded with 200 fF.
vdd vdd 0 {vdd}
vdb vdd vdd_ob 0
vsrc src 0 pulse(0 {vdd} 0 30p 30p 470p 1n)
xd1 srcb src vdd 0 sg13g2_inv_2
xd2 ck srcb vdd 0 sg13g2_inv_2
ven en 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 26n 0 26.05n {vdd})
xo ck en clk_out vdd_ob 0 obuf
cl clk_out 0 200f
.option method=trap
.tran 1p 30n
.control
run
meas tran ck_r1 when v(ck)=0.6 rise=6
meas tran ck_f1 when v(ck)=0.6 fall=6
meas tran ck_r2 when v(ck)=0.6 rise=16
meas tran ck_f2 when v(ck)=0.6 fall=16
meas tran out_r1 when v(clk_out)=0.6 rise=6
meas tran out_f1 when v(clk_out)=0.6 fall=6
meas tran out_r2 when v(clk_out)=0.6 rise=16
meas tran out_f2 when v(clk_out)=0.6 fall=16
meas tran t10r when v(clk_out)=0.12 rise=10
meas tran t90r when v(clk_out)=1.08 rise=10
meas tran t90f when v(clk_out)=1.08 fall=10
meas tran t10f when v(clk_out)=0.12 fall=10
meas tran i_avg avg i(vdb) from=5n to=15n
meas tran vdd_v avg v(vdd) from=5n to=15n
meas tran out_max_en_low max v(clk_out) from=21n to=26n
let ck_period = (ck_r2-ck_r1)/10
let duty_in_pct = 100*(ck_f1-ck_r1)/ck_period
let duty_out_pct = 100*(out_f1-out_r1)/((out_r2-out_r1)/10)
let duty_out2_pct = 100*(out_f2-out_r2)/((out_r2-out_r1)/10)
let tr_ps = (t90r-t10r)*1e12
let tf_ps = (t10f-t90f)*1e12
let tpd_rise_ps = (out_r1-ck_r1)*1e12
let tpd_fall_ps = (out_f1-ck_f1)*1e12
let p_obuf_mw = i_avg*vdd_v*1000
let clk_out_en_low_mv = out_max_en_low*1000
echo "duty_in_pct = $&duty_in_pct"
echo "duty_out_pct = $&duty_out_pct"
echo "duty_out2_pct = $&duty_out2_pct"
echo "tr_ps = $&tr_ps"
echo "tf_ps = $&tf_ps"
echo "tpd_rise_ps = $&tpd_rise_ps"
echo "tpd_fall_ps = $&tpd_fall_ps"
echo "p_obuf_mw = $&p_obuf_mw"
echo "clk_out_en_low_mv = $&clk_out_en_low_mv"
.endc
.end
