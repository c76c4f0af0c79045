* ring_tb -- frequency (MHz), ck duty cycle (%), vreg and vdd currents (uA) and power (mW) of the ring at one band and one vreg
* Sweep by .param: vreg_v (V), band (0..15), tstop and the edge count window (r0, r1) for slow points.
* Currents are averaged over the second half of the run (>= 20 cycles at 1 GHz: < 2.5 % window error).
* Step budget: maxstep 10 ps (>= 50 steps a cycle up to 2 GHz); tstop/10 ps = 4000 steps at the default.
.include header.spice
.include cells.spice
.param vreg_v=0.72 band=0 tstop=40n r0=4 r1=14
.param b0={floor(band)-2*floor(band/2)} b1={floor(band/2)-2*floor(band/4)}
.param b2={floor(band/4)-2*floor(band/8)} b3={floor(band/8)}
VREG vreg 0 {vreg_v}
VDD vdd 0 {vdd}
VB0 band0 0 {vdd*b0}
VB1 band1 0 {vdd*b1}
VB2 band2 0 {vdd*b2}
VB3 band3 0 {vdd*b3}
XR vreg band0 band1 band2 band3 ck vdd 0 ring
* ck load: divider TSPC input and output buffer
CL ck 0 15f
* kick: one ring node starts low so the ring leaves its metastable point
.ic v(xr.p1)=0
.option method=trap
.tran 2p {tstop} 0 10p
.meas tran tck_a when v(ck)={vdd/2} rise=r0
.meas tran tck_b when v(ck)={vdd/2} rise=r1
.meas tran tck_f when v(ck)={vdd/2} fall=r1
.meas tran f_mhz param='(r1-r0)/(tck_b-tck_a)/1e6'
.meas tran duty_pct param='100*(tck_f-tck_b)*(r1-r0)/(tck_b-tck_a)'
.meas tran ivreg_ua avg par('-1e6*i(vreg)') from={tstop/2} to={tstop}
.meas tran ivdd_ua avg par('-1e6*i(vdd)') from={tstop/2} to={tstop}
.meas tran power_mw param='1e-3*(ivreg_ua*vdd+ivdd_ua*vdd)'
.end
