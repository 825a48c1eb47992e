* sirdop_comp: StrongARM comparator with NOR SR latch (SKY130, schematic)
* Ports: inp (RES), inn (ref_hold), clk (high = evaluate), q (1 when inp > inn at the last rising clk
*   edge; held through precharge), qb, VDD, VSS.
* Design: doc/design.md, "Comparator". Junction areas: ad = as = 0.29 W um2 per finger end.

.subckt sirdop_comp inp inn clk q qb VDD VSS
* ---- StrongARM -----------------------------------------------------------------------------------
* tail switch
XM1 s clk VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair (inp side drains dp, inn side dn)
XM2 dp inp s VSS sky130_fd_pr__nfet_01v8 L=0.6 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3 dn inn s VSS sky130_fd_pr__nfet_01v8 L=0.6 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* NMOS latch: on (inp side) falls first when inp > inn
XM4 on op dp VSS sky130_fd_pr__nfet_01v8 L=0.3 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM5 op on dn VSS sky130_fd_pr__nfet_01v8 L=0.3 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PMOS latch
XM6 on op VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM7 op on VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* precharge of the outputs and of the pair's drains (no memory from the last decision)
XM8 on clk VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM9 op clk VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 dp clk VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 dn clk VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- equal loads, then a NOR SR latch (L 0.3 throughout: a third of the leakage at ff_hot) ------
* Each StrongARM output drives one identical inverter, so both see the same load whatever the latch
* holds (driving the latch's gates directly left a 2-3 mV offset toward the last decision).
XI1n onb on VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XI1p onb on VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2n opb op VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XI2p opb op VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* q = NOR(opb, qb): on falling (inp > inn) raises onb, which clears qb and sets q; both low holds
XN1a q opb VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XN1b q qb VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XP1a n1 opb VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP1b q qb n1 VDD sky130_fd_pr__pfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* qb = NOR(onb, q)
XN2a qb onb VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XN2b qb q VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XP2a n2 onb VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XP2b qb q n2 VDD sky130_fd_pr__pfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- estimated wire loads ------------------------------------------------------------------------
Cw_s s VSS 2f
Cw_dp dp VSS 1f
Cw_dn dn VSS 1f
Cw_on on VSS 2f
Cw_op op VSS 2f
Cw_onb onb VSS 1f
Cw_opb opb VSS 1f
Cw_q q VSS 2f
Cw_qb qb VSS 2f
.ends sirdop_comp
