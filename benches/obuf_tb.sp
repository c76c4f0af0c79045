obuf_tb -- obuf: duty cycle, edges, delay and power at 1 GHz into 200 fF; en low holds clk_out low
* ck is a 1 GHz square through two kit inverters; en low from 20 to 26 ns
vdd vdd 0 {vdd}
vdb vdd vdd_ob 0
vsrc src 0 pulse(0 {vdd} 0 30p 30p 470p 1n)
xd1 srcb src vdd 0 sg13g2_inv_2
xd2 ck srcb vdd 0 sg13g2_inv_2
ven en 0 pwl(0 {vdd} 20n {vdd} 20.05n 0 26n 0 26.05n {vdd})
xo ck en clk_out vdd_ob 0 obuf
cl clk_out 0 200f
.tran 1p 30n

* edges at half supply, 10 % and 90 %
.meas tran ck_r1 when v(ck)={vdd/2} rise=6
.meas tran ck_f1 when v(ck)={vdd/2} fall=6
.meas tran ck_r2 when v(ck)={vdd/2} rise=16
.meas tran out_r1 when v(clk_out)={vdd/2} rise=6
.meas tran out_f1 when v(clk_out)={vdd/2} fall=6
.meas tran out_r2 when v(clk_out)={vdd/2} rise=16
.meas tran out_f2 when v(clk_out)={vdd/2} fall=16
.meas tran t10r when v(clk_out)={0.1*vdd} rise=10
.meas tran t90r when v(clk_out)={0.9*vdd} rise=10
.meas tran t90f when v(clk_out)={0.9*vdd} fall=10
.meas tran t10f when v(clk_out)={0.1*vdd} fall=10
.meas tran i_avg avg i(vdb) from=5n to=15n
.meas tran out_max_en_low max v(clk_out) from=21n to=26n

.meas tran duty_in_pct param='100*(ck_f1-ck_r1)/((ck_r2-ck_r1)/10)'
.meas tran duty_out_pct param='100*(out_f1-out_r1)/((out_r2-out_r1)/10)'
.meas tran duty_out2_pct param='100*(out_f2-out_r2)/((out_r2-out_r1)/10)'
.meas tran tr_ps param='(t90r-t10r)*1e12'
.meas tran tf_ps param='(t10f-t90f)*1e12'
.meas tran tpd_rise_ps param='(out_r1-ck_r1)*1e12'
.meas tran tpd_fall_ps param='(out_f1-ck_f1)*1e12'
.meas tran power_mw param='i_avg*vdd*1000'
.meas tran en_low_mv param='out_max_en_low*1000'
.end
