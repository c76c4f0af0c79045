* pll: the top of the macro. Instantiates the seven leaf blocks; not a listed cell (the decks
* .include it after the cells). Controls are the outputs of pll_ctrl (architecture, Blocks and ports);
* buses bit by bit. Wire loads on the nets between blocks stand in for top-level routing until drawn.
.subckt pll ref clk_out fb_out ph_early ph_late slip_early slip_late bias_en reg_en preset preset_hi pfd_en st_arm st_cal st_zero cal2
+ band0 band1 band2 band3 n0 n1 trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2 ist0 ist1 ist2
+ div_rst obuf_en vdd vss
xbias bias_en ib_cp ib_st ib_reg vmid vmid_hi vst vdd vss bias
xlf vctrl vc1 vmid vmid_hi preset preset_hi vdd vss lf
xpfdcp ref fb calp pfd_en st_arm st_cal st_zero trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2
+ ist0 ist1 ist2 n0 n1 ib_cp ib_st vst vctrl vc1 ph_early ph_late slip_early slip_late vdd vss pfdcp
xreg vctrl vreg reg_en ib_reg vdd vss reg
xring vreg band0 band1 band2 band3 ck vdd vss ring
xdiv ck n0 n1 div_rst fb fb_out calp cal2 vst vdd vss div
xobuf ck obuf_en clk_out vdd vss obuf
* top-level wire loads (about 100 um of route each)
cw_ck ck vss 10f ; wire load: ring to divider and output buffer
cw_fb fb vss 10f ; wire load: divider to detector
cw_calp calp vss 10f ; wire load: divider to detector
cw_vctrl vctrl vss 10f ; wire load: detector to filter and regulator
cw_vc1 vc1 vss 10f ; wire load: filter to self-test pump
cw_vst vst vss 20f ; wire load: quiet rail to detector and divider
.ends pll
