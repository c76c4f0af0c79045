* lf -- loop filter with its preset amplifier (dingo-strobe PLL)
.subckt lf vctrl vc1 vmid vmid_hi preset preset_hi vdd vss
* filter
xr vctrl vc1 vss rppd w=1u l=18.02u ; 4.70 kOhm; 1 um wide for matching and low 1/f
xc1a vc1 vss cap_cmim w=115.42u l=115.42u ; 20.0 pF, quarter of C1 = 80 pF
xc1b vc1 vss cap_cmim w=115.42u l=115.42u ; 20.0 pF
xc1c vc1 vss cap_cmim w=115.42u l=115.42u ; 20.0 pF
xc1d vc1 vss cap_cmim w=115.42u l=115.42u ; 20.0 pF
xc2 vctrl vss cap_cmim w=36.46u l=36.46u ; C2 = 2.0 pF

* control inverters
xipp presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static, two gates
xipn presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; half the pmos, static
xihp preset_hib preset_hi vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; static, one gate
xihn preset_hib preset_hi vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; half the pmos, static

* vsel: vmid or vmid_hi, gates only
xslo vsel preset_hi vmid vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; pmos passes 0.74-0.93 V
xshi vsel preset_hib vmid_hi vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; as xslo

* amplifier bias, always on
xrb vdd nbn vss rppd w=0.5u l=84u ; 42.8k: about 18 uA
xbn nbn nbn vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; mirror unit

* input stage
* The positive input is vsel while preset is high and vc1 while it is low, chosen by pmos switches in the
* drains. With preset low the amplifier holds fo, the well and far side of the pmos switch, at vc1, so
* the switch's p+ junctions on vc1 sit at zero bias and do not leak into the held filter.
xt ntail nbn vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 1:1 tail, 18 uA
xi1 n0 fo ntail vss sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; feedback input
xd1 nm vss n0 vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; always on: matches the drop of xd2 and xd3
xi2 n2 vsel ntail vss sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; preset input
xd2 n1 presetb n2 vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; on while preset is high
xi3 n3 vc1 ntail vss sg13_lv_nmos w=10u l=1u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; guard input, only a gate on vc1
xd3 n1 preset n3 vdd sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; on while preset is low
xm1 nm nm vdd vdd sg13_lv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=2 ; mirror, low vdsat
xm2 n1 nm vdd vdd sg13_lv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=2 ; matched to xm1

* output stage
* A pmos common source, because a mirror output (the first cut's follower) has only 0.21 V at 1.14 V
* with fo at vmid_hi and lost 27 mV there.
xo fo n1 vdd vdd sg13_lv_pmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=20 ; 10x xm1 at 10x its current: n1 balances at nm
xos fo nbn vss vss sg13_lv_nmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u m=5 ; 90 uA sink
xcc n1 nz cap_cmim w=40u l=40u ; 2.4 pF miller
xrz nz fo vss rppd w=0.5u l=45u ; 23k: its zero sits near the output pole that 82 pF sets

* preset switch on vc1 (vctrl follows through R in 10 ns)
xs1 vc1 presetb fo fo sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u m=2 ; passes vmid_hi at 1.14 V; n-well on fo
xs1n vc1 preset fo vss sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u ; passes the first 0.45 V from 0, where the pmos is off

* wire load
cw1 presetb vss 3f
cw2 preset_hib vss 2f
cw3 vsel vss 3f
cw5 nbn vss 3f
cw6 ntail vss 3f
cw7 nm vss 3f
cw8 n0 vss 2f
cw9 n1 vss 3f
cw10 n2 vss 2f
cw11 n3 vss 2f
cw12 fo vss 5f
cw13 vctrl vss 15f
cw14 vc1 vss 15f
.ends lf
