pfdcp_part_deck -- a deck that simulates pfdcp's self-test part on its own, which the whole-block check must reject
vsup vdd 0 1.2
vst vst 0 0.95
vref ref 0 pulse(0 1.2 2n 50p 50p 7.95n 16n)
vfb fb 0 pulse(0 1.2 2n 50p 50p 7.95n 16n)
vlo lo 0 0
vhi hi 0 1.2
iist vdd ib_st 10u
xst ref fb lo hi lo lo hi hi lo ib_st vst vc1 vdd 0
+ pfdcp_st
cvc1 vc1 0 80p
.tran 10p 34n
.end
