* behavioural loop: lock from the preset release with ideal PFD, pump, R-C1-C2 filter, VCO and divider
* The reference that the transistor loop and the model are compared with. Plan values (architecture,
* Loop budget): Icp = 25 uA x N/16, R = 4.7 k, C1 = 80 pF, C2 = 2 pF, Kvco/f = 1.6 /V at the lock point,
* band searched so that the VCO at vmid = 0.72 V runs 3 % above N x fref (the search's worst error).
* Run: python3 benches/behavioural.py (both ratios, prints lock_us per ratio).
.param nratio=16
.param fref=62.5e6
.param icp='25e-6*nratio/16'
.param vmid=0.72
.param fvmid='1.03*nratio*fref'
.param kvco='1.6*nratio*fref'
.param vlo=0.32
.param vhi=1.12
.param flo='fvmid+kvco*(vlo-vmid)'
.param fhi='fvmid+kvco*(vhi-vmid)'

* reference: ideal 62.5 MHz square, first rising edge at 3 ns
vref refa 0 pulse(0 1.2 3n 10p 10p '0.5/fref-10p' '1/fref')
aref [refa] [refd] adc
.model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1e-12 fall_delay=1e-12)

* tri-state PFD: two flip-flops with D high, reset by UP and DN through 150 ps
aone one_d hi
.model hi d_pullup(load=0)
aff1 one_d refd nil rst upd upbd dff
aff2 one_d fbd nil rst dnd dnbd dff
.model dff d_dff(clk_delay=10e-12 set_delay=10e-12 reset_delay=10e-12 rise_delay=10e-12 fall_delay=10e-12)
anil nil lo
.model lo d_pulldown(load=0)
arst [upd dnd] rst and150
.model and150 d_and(rise_delay=150e-12 fall_delay=10e-12)

* charge pump: Icp up minus Icp down into vctrl
adac [upd dnd] [upa dna] dac
.model dac dac_bridge(out_low=0 out_high=1 t_rise=10p t_fall=10p)
bcp 0 vctrl i='icp*(v(upa)-v(dna))'

* filter R-C1-C2 (plan targets), preset to vmid at release (t = 0)
r1 vctrl vc1 4.7k
c1 vc1 0 80p
c2 vctrl 0 2p
.ic v(vctrl)=vmid v(vc1)=vmid

* VCO: linear about vmid with Kvco; divider by N
avco vctrl ckd vco
.model vco d_osc(cntl_array=[vlo vhi] freq_array=[flo fhi] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
adiv ckd fbd div
.model div d_fdiv(div_factor=nratio high_cycles=4 i_count=0 rise_delay=1e-12 fall_delay=1e-12)
aout [refd fbd] [ref fb] dout
.model dout dac_bridge(out_low=0 out_high=1.2 t_rise=10p t_fall=10p)

.tran 20p 12u 0 20p uic
.control
set filetype=binary
run
write behavioural.raw v(ref) v(fb) v(vctrl)
.endc
.end
