"""Writes the self-test decks benches/pfdcp_st_tb.sp and benches/pfdcp_st_psr.sp: one whole pfdcp each,
its readings one a reference cycle. Run from the project's root after a change to a reading's schedule."""
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 12e-9          # a reading a cycle: 6.4 ns armed before its ref edge, 1.8 ns disarmed after it
HIGH = 3.4e-9           # ref and fb high: past the longest calp pulse, which the arm gate would cut
FIRST = 8e-9            # ref's first rising edge at the pins, the lead-in cycle's
ARM = -6.4e-9           # st_arm rises before the reading's ref edge, with ref low: CP2's pg settles for 4 ns
DISARM = 3.8e-9         # and falls after ref's falling edge has closed the arm gate; the latches take 1.5 ns
WINDOW = (-6.7e-9, 4.4e-9)    # charge window about the ref edge, arming and disarming inside it
CHANGE = 4.5e-9         # selects and supplies change here, between two windows
CALP_AT = 0.3e-9        # calp's rising edge after the reading's ref edge
FB_ADVANCE = 199e-12    # fb's source leads by its stage's delay less ref's (typ); the pins' lag is measured
EDGE = 20e-12
MAXSTEP = 10e-12


def fb_stage():
    """The divider's output stage as circuits/div.sp holds it: the decks drive fb through their own copy,
    since a deck that lists div must instantiate the whole divider."""
    text = open(os.path.join(ROOT, "circuits", "div.sp")).read()
    m = re.search(r"^\.subckt div_fbout .*?^\.ends div_fbout$", text, re.M | re.S)
    if m is None:
        sys.exit("circuits/div.sp holds no div_fbout")
    return m.group(0)


def ref_edge(k):
    return FIRST + k * PERIOD


def pwl(points, high="{vdd}", invert=False):
    """Points (time, 0 or 1) as a pwl with EDGE-long steps; invert for a source that drives a kit inverter."""
    out = [(0.0, points[0][1])]
    for t, v in points[1:]:
        if v != out[-1][1]:
            out += [(t, out[-1][1]), (t + EDGE, v)]
    text = " ".join(f"{t * 1e9:.4f}n {high if v != invert else 0}" for t, v in out)
    return f"pwl({text})"


def level_pwl(levels, default, at=CHANGE):
    """A level set at `at` after the ref edge before each slot: levels is {slot: value}, default elsewhere."""
    pts, last = [(0.0, default)], default
    for k in range(max(levels) + 2):
        v = levels.get(k, default)
        if v != last:
            t = ref_edge(k - 1) + at
            pts += [(t, last), (t + 0.1e-9, v)]
            last = v
    return "pwl(" + " ".join(f"{t * 1e9:.4f}n {v}" for t, v in pts) + ")"


class Schedule:
    """Slots of one reference cycle each (the lead-in cycle is slot 0), a reading's slots in order."""

    def __init__(self):
        self.slots = []     # (name, first slot, cycles, lag in s or None, mode, calp widths)

    def add(self, name, lag=0.0, mode="read", calp=(), cycles=1):
        first = 1 + sum(s[2] for s in self.slots)
        self.slots.append((name, first, cycles, lag, mode, calp))
        return first

    def end(self):
        return 1 + sum(s[2] for s in self.slots)

    def sources(self):
        arm, calp, fb_slot, cal, zero = [(0.0, 0)], [(0.0, 0)], {}, {}, {}
        for name, first, cycles, lag, mode, widths in self.slots:
            for j in range(cycles):
                fb_slot[first + j] = lag or 0.0
                cal[first + j] = int(mode == "cal")
                zero[first + j] = int(mode == "zero")
            arm += [(ref_edge(first) + ARM, 1), (ref_edge(first + cycles - 1) + DISARM, 0)]
            for j, w in enumerate(widths):
                t = ref_edge(first + j) + CALP_AT
                calp += [(t, 1), (t + w, 0)]
        fb = [(0.0, 1)]
        for k in range(self.end()):
            t = ref_edge(k) + fb_slot.get(k, 0.0) - FB_ADVANCE - EDGE / 2
            fb += [(t, 0), (t + HIGH, 1)]
        return dict(fb=pwl(fb, "1"), arm=pwl(arm, invert=True), calp=pwl(calp, invert=True),
                    cal=level_pwl({k: "0" if v else "{vdd}" for k, v in cal.items()}, "{vdd}"),
                    zero=level_pwl({k: "0" if v else "{vdd}" for k, v in zero.items()}, "{vdd}"))

    def meas(self):
        lines = []
        for name, first, cycles, lag, mode, widths in self.slots:
            a = ref_edge(first) + WINDOW[0]
            b = ref_edge(first + cycles - 1) + WINDOW[1]
            lines.append(f".meas tran q_{name}_c integ i(vsst) from={a * 1e9:.4f}n to={b * 1e9:.4f}n")
            if mode != "cal":
                lines += [f".meas tran tr_{name} when v(ref)={{vdd/2}} rise={first + 1}",
                          f".meas tran tf_{name} when v(fb)=v(fb_half) rise={first + 1}",
                          f".meas tran lag_{name}_ps param='1e12*(tf_{name}-tr_{name})'"]
        return "\n".join(lines)


COMMON = """* the divider's output stage, a copy of div_fbout in circuits/div.sp (tests/test_pfdcp_whole.py)
{stage}

* bias at the corner: ib_cp and ib_st straight into pfdcp, vst and vmid through buffers
ven en 0 {{vdd}}
xb en ib_cp ib_st ib_reg vmid vmid_hi vstb vdd 0 bias
xlrg ib_reg ib_reg 0 0 sg13_lv_nmos w=4u l=2u
emid mid 0 vmid 0 1

* ref through kit inverters, 50 ps source edges; fb through the divider's output stage on its own vst
vrefs refs 0 pulse(0 {{vdd}} {ref_at:.4f}n 50p 50p {high:.4f}n {period:.4f}n)
xrf1 refs_b refs vdd 0 sg13g2_inv_1
xrf2 ref refs_b vdd 0 sg13g2_inv_2
evfb vst_fb 0 vstb 0 1
vfbs fbs 0 {fb}
bys ys0 0 v=v(vst_fb)*v(fbs)
rys ys0 ys 1k
cys ys 0 20f
xfbo ys vst_fb vst_fb 0 fb fb_out vst_fb 0 vdd div_fbout
cw_fbo fb_out 0 22f
cw_fb fb 0 10f
bhalf fb_half 0 v=v(vst_fb)/2

* controls from the logic through kit inverters; static codes as levels on switch gates
vsarm arm_b 0 {arm}
xdarm st_arm arm_b vdd 0 sg13g2_inv_1
vscal cal_b 0 {cal}
xdcal st_cal cal_b vdd 0 sg13g2_inv_1
vszero zero_b 0 {zero}
xdzero st_zero zero_b vdd 0 sg13g2_inv_1
vscalp calp_b 0 {calp}
xdcalp calp calp_b vdd 0 sg13g2_inv_2
cw_calp calp 0 10f
ven_pfd pfd_en_b 0 {{vdd}}
xdpfd pfd_en pfd_en_b vdd 0 sg13g2_inv_1
vn0 n0 0 {{vdd}}
vn1 n1 0 {{vdd}}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {{vdd}}
vi0 icp0 0 {{vdd}}
vi1 icp1 0 {{vdd}}
vi2 icp2 0 0
vs0 ist0 0 {{vdd}}
vs1 ist1 0 {{vdd}}
vs2 ist2 0 0

* the whole block; PFD1 held off, CP1 into vctrl held at vmid, vc1 held through the charge sense
xpfdcp ref fb calp pfd_en st_arm st_cal st_zero trim0 trim1 trim2 trim3 trim4 icp0 icp1 icp2
+ ist0 ist1 ist2 n0 n1 ib_cp ib_st vst vctrl vc1 ph_early ph_late slip_early slip_late vddp 0 pfdcp
evct vctrl 0 vmid 0 1
evc1 vc1h 0 vmid 0 1
vsst vc1 vc1h 0
cw_phe ph_early 0 22f
cw_phl ph_late 0 22f
cw_sle slip_early 0 22f
cw_sll slip_late 0 22f
"""


def common(src):
    return COMMON.format(stage=fb_stage(), high=(HIGH - 50e-12) * 1e9, period=PERIOD * 1e9,
                         ref_at=(FIRST - 25e-12) * 1e9, **src)


def deck_tb():
    s = Schedule()
    s.add("lag0", 0.0)
    s.add("lag100", 100e-12)
    s.add("lag500", 500e-12)
    s.add("lead100", -100e-12)
    s.add("lead200", -200e-12)
    s.add("zero", 300e-12, mode="zero")
    widths = {"cal100ps": 0.1e-9, "cal250ps": 0.25e-9, "cal500ps": 0.5e-9, "cal1ns": 1e-9, "cal1500ps": 1.5e-9,
              "cal2ns": 2e-9, "cal2500ps": 2.5e-9}
    for name, w in widths.items():
        s.add(name, mode="cal", calp=(w,))
    s.add("calper", mode="cal", calp=(1e-9, 1e-9), cycles=2)
    src = s.sources()
    stop = ref_edge(s.end() - 1) + WINDOW[1] + 0.2e-9
    q0a, q0b = ref_edge(0) + WINDOW[0], ref_edge(0) + WINDOW[1]
    body = common(src)
    return f"""pfdcp_st_tb -- self-test part of the whole pfdcp: readings at fb lag 0, 100 and 500 ps and fb leading by 100 and 200 ps, st_zero, calp widths 0.1 to 2.5 ns, one calp pulse per arming, idle current
* Written by benches/pfdcp_st_decks.py. One reading a 12 ns reference cycle, ist 3, vc1 held at vmid.
* Each reading's charge is CP2's current into vc1 integrated over its cycle, arming and disarming included;
* the lags are measured at pfdcp's pins (ref at vdd/2, fb at vst/2), and the fits take them as measured.
* calper holds st_cal over two cycles with calp in each: one pulse reaches CP2 when the arm gate closes.
{body}
* pfdcp's own supplies on meters
vsup vdd 0 {{vdd}}
vmq vdd vddp 0
evst vstm 0 vstb 0 1
vmsq vstm vst 0

* gear at reltol 1e-4: with trap, and with gear at 1e-3, the time step collapsed at a reference edge
.option itl4=50 method=gear reltol=1e-4
.tran 1p {stop * 1e9:.4f}n 0 {MAXSTEP * 1e12:g}p

* charge of each reading, pC
{s.meas()}
.meas tran q_off_c integ i(vsst) from={q0a * 1e9:.4f}n to={q0b * 1e9:.4f}n
.meas tran q_lag0_pc param='1e12*q_lag0_c'
.meas tran q_lag100_pc param='1e12*q_lag100_c'
.meas tran q_lag500_pc param='1e12*q_lag500_c'
.meas tran q_lead100_pc param='1e12*q_lead100_c'
.meas tran q_lead200_pc param='1e12*q_lead200_c'
.meas tran q_zero_pc param='1e12*q_zero_c'
.meas tran q_cal100ps_pc param='1e12*q_cal100ps_c'
.meas tran q_cal250ps_pc param='1e12*q_cal250ps_c'
.meas tran q_cal500ps_pc param='1e12*q_cal500ps_c'
.meas tran q_cal1ns_pc param='1e12*q_cal1ns_c'
.meas tran q_cal1500ps_pc param='1e12*q_cal1500ps_c'
.meas tran q_cal2ns_pc param='1e12*q_cal2ns_c'
.meas tran q_cal2500ps_pc param='1e12*q_cal2500ps_c'
.meas tran q_calper_pc param='1e12*q_calper_c'
.meas tran q_off_fc param='1e15*q_off_c'

* Ip2 as the slope of charge against the measured lag, least squares over lags 0, 100 and 500 ps
.meas tran xbar_ns param='(lag_lag0_ps+lag_lag100_ps+lag_lag500_ps)/3000'
.meas tran qbar_pc param='(q_lag0_pc+q_lag100_pc+q_lag500_pc)/3'
.meas tran sxx param='(lag_lag0_ps/1000-xbar_ns)^2+(lag_lag100_ps/1000-xbar_ns)^2+(lag_lag500_ps/1000-xbar_ns)^2'
.meas tran sxq param='(lag_lag0_ps/1000-xbar_ns)*(q_lag0_pc-qbar_pc)+(lag_lag100_ps/1000-xbar_ns)*(q_lag100_pc-qbar_pc)+(lag_lag500_ps/1000-xbar_ns)*(q_lag500_pc-qbar_pc)'
.meas tran ip2_ma param='sxq/sxx'
.meas tran qlag_icpt_pc param='qbar_pc-ip2_ma*xbar_ns'
.meas tran ip2_cal_ma param='(q_cal2ns_pc-q_cal1ns_pc)/1'
.meas tran q0_fc param='1000*(2*q_cal1ns_pc-q_cal2ns_pc)'
.meas tran dl1_ps param='1000*(qlag_icpt_pc-q0_fc/1000)/ip2_ma'
.meas tran t_zero_ps param='1000*(q_zero_pc-q0_fc/1000)/ip2_ma'
.meas tran zero_minus_lag0_ps param='1000*(q_zero_pc-qlag_icpt_pc)/ip2_ma'
.meas tran lagfit_resid_ps param='1000*max(max(abs(q_lag0_pc-qlag_icpt_pc-ip2_ma*lag_lag0_ps/1000),abs(q_lag100_pc-qlag_icpt_pc-ip2_ma*lag_lag100_ps/1000)),abs(q_lag500_pc-qlag_icpt_pc-ip2_ma*lag_lag500_ps/1000))/ip2_ma'
.meas tran cal_deliv_over_exp param='q_calper_pc/q_cal1ns_pc'

* reading error with fb leading, against the lag-0 reading and the measured lags
.meas tran lead100_err_ps param='1000*(q_lead100_pc-q_lag0_pc)/ip2_cal_ma-(lag_lead100_ps-lag_lag0_ps)'
.meas tran lead200_err_ps param='1000*(q_lead200_pc-q_lag0_pc)/ip2_cal_ma-(lag_lead200_ps-lag_lag0_ps)'

* calp width: straight line Q = Ip2 w + Q0 over all seven widths, and over 0.25 to 2.5 ns
.meas tran sumq param='q_cal100ps_pc+q_cal250ps_pc+q_cal500ps_pc+q_cal1ns_pc+q_cal1500ps_pc+q_cal2ns_pc+q_cal2500ps_pc'
.meas tran sumwq param='0.1*q_cal100ps_pc+0.25*q_cal250ps_pc+0.5*q_cal500ps_pc+1.0*q_cal1ns_pc+1.5*q_cal1500ps_pc+2.0*q_cal2ns_pc+2.5*q_cal2500ps_pc'
.meas tran lin_ip2_ma param='(7*sumwq-7.85*sumq)/(7*13.8225-61.6225)'
.meas tran lin_q0_fc param='1000*(sumq-lin_ip2_ma*7.85)/7'
.meas tran r0_pct param='100*(q_cal100ps_pc-lin_ip2_ma*0.1-lin_q0_fc/1000)/(lin_ip2_ma*2.5)'
.meas tran r1_pct param='100*(q_cal250ps_pc-lin_ip2_ma*0.25-lin_q0_fc/1000)/(lin_ip2_ma*2.5)'
.meas tran r2_pct param='100*(q_cal500ps_pc-lin_ip2_ma*0.5-lin_q0_fc/1000)/(lin_ip2_ma*2.5)'
.meas tran r3_pct param='100*(q_cal1ns_pc-lin_ip2_ma*1.0-lin_q0_fc/1000)/(lin_ip2_ma*2.5)'
.meas tran r4_pct param='100*(q_cal1500ps_pc-lin_ip2_ma*1.5-lin_q0_fc/1000)/(lin_ip2_ma*2.5)'
.meas tran r5_pct param='100*(q_cal2ns_pc-lin_ip2_ma*2.0-lin_q0_fc/1000)/(lin_ip2_ma*2.5)'
.meas tran r6_pct param='100*(q_cal2500ps_pc-lin_ip2_ma*2.5-lin_q0_fc/1000)/(lin_ip2_ma*2.5)'
.meas tran lin_err_pct param='max(max(max(max(max(max(abs(r0_pct),abs(r1_pct)),abs(r2_pct)),abs(r3_pct)),abs(r4_pct)),abs(r5_pct)),abs(r6_pct))'
.meas tran sumq6 param='sumq-q_cal100ps_pc'
.meas tran sumwq6 param='sumwq-0.1*q_cal100ps_pc'
.meas tran ip2_wide_ma param='(6*sumwq6-7.75*sumq6)/(6*13.8125-60.0625)'
.meas tran q0_wide_fc param='1000*(sumq6-ip2_wide_ma*7.75)/6'
.meas tran s1_pct param='100*(q_cal250ps_pc-ip2_wide_ma*0.25-q0_wide_fc/1000)/(ip2_wide_ma*2.5)'
.meas tran s2_pct param='100*(q_cal500ps_pc-ip2_wide_ma*0.5-q0_wide_fc/1000)/(ip2_wide_ma*2.5)'
.meas tran s3_pct param='100*(q_cal1ns_pc-ip2_wide_ma*1.0-q0_wide_fc/1000)/(ip2_wide_ma*2.5)'
.meas tran s4_pct param='100*(q_cal1500ps_pc-ip2_wide_ma*1.5-q0_wide_fc/1000)/(ip2_wide_ma*2.5)'
.meas tran s5_pct param='100*(q_cal2ns_pc-ip2_wide_ma*2.0-q0_wide_fc/1000)/(ip2_wide_ma*2.5)'
.meas tran s6_pct param='100*(q_cal2500ps_pc-ip2_wide_ma*2.5-q0_wide_fc/1000)/(ip2_wide_ma*2.5)'
.meas tran lin_err_wide_pct param='max(max(max(max(max(abs(s1_pct),abs(s2_pct)),abs(s3_pct)),abs(s4_pct)),abs(s5_pct)),abs(s6_pct))'
.meas tran short_pulse_deficit_ps param='1000*(ip2_wide_ma*0.1+q0_wide_fc/1000-q_cal100ps_pc)/ip2_wide_ma'

* the whole block idle (PFD1 and the self-test off) over the lead-in cycle, ref and fb running
.meas tran ivdd_idle avg i(vmq) from={q0a * 1e9:.4f}n to={q0b * 1e9:.4f}n
.meas tran ivst_idle avg i(vmsq) from={q0a * 1e9:.4f}n to={q0b * 1e9:.4f}n
.meas tran idd_idle_ua param='1e6*ivdd_idle'
.meas tran ist_idle_ua param='1e6*ivst_idle'
.meas tran vst_v find v(vst) at={ref_edge(0) * 1e9:.4f}n
.meas tran p_idle_uw param='idd_idle_ua*vdd+ist_idle_ua*vst_v'
.end
"""


def deck_psr():
    s = Schedule()
    s.add("nomcal", mode="cal", calp=(1e-9,))
    up = [s.add("vddp"), s.add("vddpcal", mode="cal", calp=(1e-9,))]
    down = [s.add("vddm"), s.add("vddmcal", mode="cal", calp=(1e-9,))]
    vst_up = [s.add("vstp")]
    vst_down = [s.add("vstm")]
    src = s.sources()
    dvdd = level_pwl({**{k: 0.02 for k in up}, **{k: -0.02 for k in down}}, 0)
    dvst = level_pwl({**{k: 0.01 for k in vst_up}, **{k: -0.01 for k in vst_down}}, 0)
    stop = ref_edge(s.end() - 1) + WINDOW[1] + 0.2e-9
    body = common(src)
    return f"""pfdcp_st_psr -- self-test reading of the whole pfdcp against supply: shift of the charge-equivalent pulse width per mV of vdd and of vst, and Ip2 per mV of vdd; fb at zero lag, ist 3, vc1 at vmid
* Written by benches/pfdcp_st_decks.py. One reading a 12 ns reference cycle: a calp pulse at the nominal
* supplies, then with pfdcp's vdd 20 mV up and down, then with its vst 10 mV up and down (the stimulus keeps
* its own supplies; the zero-lag reading at the nominal supplies is pfdcp_st_tb's).
* Each width is Q / Ip2 less the lag measured at the pins, with Ip2 from a 1 ns calp pulse on the same vdd,
* so CP2's own move with vdd is kept apart.
{body}
* pfdcp's own supplies, stepped between readings
vsup vdd 0 {{vdd}}
vdvdd dvdd 0 {dvdd}
evdd vddp 0 vol='{{vdd}}+v(dvdd)'
vdvst dvst 0 {dvst}
evst vst 0 vol='v(vstb)+v(dvst)'

* gear at reltol 1e-4: with trap, and with gear at 1e-3, the time step collapsed at a reference edge
.option itl4=50 method=gear reltol=1e-4
.tran 1p {stop * 1e9:.4f}n 0 {MAXSTEP * 1e12:g}p

{s.meas()}
.meas tran q_cal_pc param='1e12*q_nomcal_c'

* Ip2 from the 1 ns pulse alone; Q0 is a few per cent of it
.meas tran ip2_ma param='q_cal_pc/1.0'
.meas tran ip2_high_ma param='1e12*q_vddpcal_c'
.meas tran ip2_low_ma param='1e12*q_vddmcal_c'
.meas tran ip2_pct_per_mv param='100*(ip2_high_ma-ip2_low_ma)/ip2_ma/40'
.meas tran w_high_ps param='1e15*q_vddp_c/ip2_high_ma-lag_vddp_ps'
.meas tran w_low_ps param='1e15*q_vddm_c/ip2_low_ma-lag_vddm_ps'
.meas tran dw_dvdd_ps_per_mv param='(w_high_ps-w_low_ps)/40'
.meas tran dw_dvst_ps_per_mv param='(1e15*(q_vstp_c-q_vstm_c)/ip2_ma-(lag_vstp_ps-lag_vstm_ps))/20'
.meas tran vdd_shift_ps_per_mv param='abs(dw_dvdd_ps_per_mv)'
.end
"""


def main():
    out = {"pfdcp_st_tb.sp": deck_tb(), "pfdcp_st_psr.sp": deck_psr()}
    check = "--check" in sys.argv
    stale = []
    for name, text in out.items():
        path = os.path.join(ROOT, "benches", name)
        if check:
            if not os.path.isfile(path) or open(path).read() != text:
                stale.append(name)
        else:
            with open(path, "w") as fh:
                fh.write(text)
    if stale:
        sys.exit(f"not as benches/pfdcp_st_decks.py writes them: {', '.join(stale)}")


if __name__ == "__main__":
    main()
