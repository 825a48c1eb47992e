* sirdop_dac: 10-bit hybrid resistor DAC, 15 unary legs and a 6-bit R-2R ladder (SKY130, schematic)
* Ports: t14..t0 thermometer lines (high = leg to VDD), b5..b0 ladder lines (high = branch to VDD),
*   iout (into the DAC buffer's virtual ground), pd (high = every leg and branch to VSS), VDD, VSS.
* Design: doc/design.md, "DAC". Junction areas: ad = as = 0.29 W um2 per finger end, nf fingers
* share inner diffusions; Cw_ are estimated wire loads.

.subckt sirdop_dac t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 iout pd VDD VSS

* ---- pd complement (drives one nfet and one pfet of each of the 21 NAND2s, ~110 fF); pfet L=0.25
* because it is off with VDD across it in PD (leakage) -----------------------------------------------
XMpdn pdb pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdp pdb pd VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Cw_pdb pdb VSS 20f

* ---- 15 unary legs: NAND2 (t, pdb) -> driver -> 4 Ru -> iout -------------------------------------
* NAND2 devices minimum (W=1): they drive only the driver gates (8 + 48 um, ~110 fF), ~1 ns edges
* unary leg 14: 64 LSB
XMnat14 ndt14 t14 nxt14 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbt14 nxt14 pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpat14 ndt14 t14 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbt14 ndt14 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnt14 l14 ndt14 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMdpt14 l14 ndt14 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=48 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45
XRu14a l14 u14a VSS sky130_fd_pr__res_high_po W=1 L=218
XRu14b u14a u14b VSS sky130_fd_pr__res_high_po W=1 L=218
XRu14c u14b u14c VSS sky130_fd_pr__res_high_po W=1 L=218
XRu14d u14c iout VSS sky130_fd_pr__res_high_po W=1 L=218
Cw_l14 l14 VSS 2f
* unary leg 13: 64 LSB
XMnat13 ndt13 t13 nxt13 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbt13 nxt13 pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpat13 ndt13 t13 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbt13 ndt13 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnt13 l13 ndt13 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMdpt13 l13 ndt13 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=48 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45
XRu13a l13 u13a VSS sky130_fd_pr__res_high_po W=1 L=218
XRu13b u13a u13b VSS sky130_fd_pr__res_high_po W=1 L=218
XRu13c u13b u13c VSS sky130_fd_pr__res_high_po W=1 L=218
XRu13d u13c iout VSS sky130_fd_pr__res_high_po W=1 L=218
Cw_l13 l13 VSS 2f
* unary leg 12: 64 LSB
XMnat12 ndt12 t12 nxt12 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbt12 nxt12 pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpat12 ndt12 t12 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbt12 ndt12 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnt12 l12 ndt12 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMdpt12 l12 ndt12 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=48 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45
XRu12a l12 u12a VSS sky130_fd_pr__res_high_po W=1 L=218
XRu12b u12a u12b VSS sky130_fd_pr__res_high_po W=1 L=218
XRu12c u12b u12c VSS sky130_fd_pr__res_high_po W=1 L=218
XRu12d u12c iout VSS sky130_fd_pr__res_high_po W=1 L=218
Cw_l12 l12 VSS 2f
* unary leg 11: 64 LSB
XMnat11 ndt11 t11 nxt11 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbt11 nxt11 pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpat11 ndt11 t11 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbt11 ndt11 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnt11 l11 ndt11 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMdpt11 l11 ndt11 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=48 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45
XRu11a l11 u11a VSS sky130_fd_pr__res_high_po W=1 L=218
XRu11b u11a u11b VSS sky130_fd_pr__res_high_po W=1 L=218
XRu11c u11b u11c VSS sky130_fd_pr__res_high_po W=1 L=218
XRu11d u11c iout VSS sky130_fd_pr__res_high_po W=1 L=218
Cw_l11 l11 VSS 2f
* unary leg 10: 64 LSB
XMnat10 ndt10 t10 nxt10 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbt10 nxt10 pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpat10 ndt10 t10 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbt10 ndt10 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnt10 l10 ndt10 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMdpt10 l10 ndt10 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=48 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45
XRu10a l10 u10a VSS sky130_fd_pr__res_high_po W=1 L=218
XRu10b u10a u10b VSS sky130_fd_pr__res_high_po W=1 L=218
XRu10c u10b u10c VSS sky130_fd_pr__res_high_po W=1 L=218
XRu10d u10c iout VSS sky130_fd_pr__res_high_po W=1 L=218
Cw_l10 l10 VSS 2f
* unary leg 9: 64 LSB
XMnat9 ndt9 t9 nxt9 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbt9 nxt9 pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpat9 ndt9 t9 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbt9 ndt9 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnt9 l9 ndt9 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMdpt9 l9 ndt9 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=48 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45
XRu9a l9 u9a VSS sky130_fd_pr__res_high_po W=1 L=218
XRu9b u9a u9b VSS sky130_fd_pr__res_high_po W=1 L=218
XRu9c u9b u9c VSS sky130_fd_pr__res_high_po W=1 L=218
XRu9d u9c iout VSS sky130_fd_pr__res_high_po W=1 L=218
Cw_l9 l9 VSS 2f
* unary leg 8: 64 LSB
XMnat8 ndt8 t8 nxt8 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbt8 nxt8 pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpat8 ndt8 t8 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbt8 ndt8 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnt8 l8 ndt8 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMdpt8 l8 ndt8 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=48 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45
XRu8a l8 u8a VSS sky130_fd_pr__res_high_po W=1 L=218
XRu8b u8a u8b VSS sky130_fd_pr__res_high_po W=1 L=218
XRu8c u8b u8c VSS sky130_fd_pr__res_high_po W=1 L=218
XRu8d u8c iout VSS sky130_fd_pr__res_high_po W=1 L=218
Cw_l8 l8 VSS 2f
* unary leg 7: 64 LSB
XMnat7 ndt7 t7 nxt7 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbt7 nxt7 pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpat7 ndt7 t7 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbt7 ndt7 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnt7 l7 ndt7 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMdpt7 l7 ndt7 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=48 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45
XRu7a l7 u7a VSS sky130_fd_pr__res_high_po W=1 L=218
XRu7b u7a u7b VSS sky130_fd_pr__res_high_po W=1 L=218
XRu7c u7b u7c VSS sky130_fd_pr__res_high_po W=1 L=218
XRu7d u7c iout VSS sky130_fd_pr__res_high_po W=1 L=218
Cw_l7 l7 VSS 2f
* unary leg 6: 64 LSB
XMnat6 ndt6 t6 nxt6 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbt6 nxt6 pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpat6 ndt6 t6 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbt6 ndt6 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnt6 l6 ndt6 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMdpt6 l6 ndt6 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=48 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45
XRu6a l6 u6a VSS sky130_fd_pr__res_high_po W=1 L=218
XRu6b u6a u6b VSS sky130_fd_pr__res_high_po W=1 L=218
XRu6c u6b u6c VSS sky130_fd_pr__res_high_po W=1 L=218
XRu6d u6c iout VSS sky130_fd_pr__res_high_po W=1 L=218
Cw_l6 l6 VSS 2f
* unary leg 5: 64 LSB
XMnat5 ndt5 t5 nxt5 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbt5 nxt5 pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpat5 ndt5 t5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbt5 ndt5 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnt5 l5 ndt5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMdpt5 l5 ndt5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=48 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45
XRu5a l5 u5a VSS sky130_fd_pr__res_high_po W=1 L=218
XRu5b u5a u5b VSS sky130_fd_pr__res_high_po W=1 L=218
XRu5c u5b u5c VSS sky130_fd_pr__res_high_po W=1 L=218
XRu5d u5c iout VSS sky130_fd_pr__res_high_po W=1 L=218
Cw_l5 l5 VSS 2f
* unary leg 4: 64 LSB
XMnat4 ndt4 t4 nxt4 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbt4 nxt4 pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpat4 ndt4 t4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbt4 ndt4 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnt4 l4 ndt4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMdpt4 l4 ndt4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=48 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45
XRu4a l4 u4a VSS sky130_fd_pr__res_high_po W=1 L=218
XRu4b u4a u4b VSS sky130_fd_pr__res_high_po W=1 L=218
XRu4c u4b u4c VSS sky130_fd_pr__res_high_po W=1 L=218
XRu4d u4c iout VSS sky130_fd_pr__res_high_po W=1 L=218
Cw_l4 l4 VSS 2f
* unary leg 3: 64 LSB
XMnat3 ndt3 t3 nxt3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbt3 nxt3 pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpat3 ndt3 t3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbt3 ndt3 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnt3 l3 ndt3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMdpt3 l3 ndt3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=48 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45
XRu3a l3 u3a VSS sky130_fd_pr__res_high_po W=1 L=218
XRu3b u3a u3b VSS sky130_fd_pr__res_high_po W=1 L=218
XRu3c u3b u3c VSS sky130_fd_pr__res_high_po W=1 L=218
XRu3d u3c iout VSS sky130_fd_pr__res_high_po W=1 L=218
Cw_l3 l3 VSS 2f
* unary leg 2: 64 LSB
XMnat2 ndt2 t2 nxt2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbt2 nxt2 pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpat2 ndt2 t2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbt2 ndt2 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnt2 l2 ndt2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMdpt2 l2 ndt2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=48 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45
XRu2a l2 u2a VSS sky130_fd_pr__res_high_po W=1 L=218
XRu2b u2a u2b VSS sky130_fd_pr__res_high_po W=1 L=218
XRu2c u2b u2c VSS sky130_fd_pr__res_high_po W=1 L=218
XRu2d u2c iout VSS sky130_fd_pr__res_high_po W=1 L=218
Cw_l2 l2 VSS 2f
* unary leg 1: 64 LSB
XMnat1 ndt1 t1 nxt1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbt1 nxt1 pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpat1 ndt1 t1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbt1 ndt1 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnt1 l1 ndt1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMdpt1 l1 ndt1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=48 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45
XRu1a l1 u1a VSS sky130_fd_pr__res_high_po W=1 L=218
XRu1b u1a u1b VSS sky130_fd_pr__res_high_po W=1 L=218
XRu1c u1b u1c VSS sky130_fd_pr__res_high_po W=1 L=218
XRu1d u1c iout VSS sky130_fd_pr__res_high_po W=1 L=218
Cw_l1 l1 VSS 2f
* unary leg 0: 64 LSB
XMnat0 ndt0 t0 nxt0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbt0 nxt0 pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpat0 ndt0 t0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbt0 ndt0 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnt0 l0 ndt0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMdpt0 l0 ndt0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=48 nf=4 ad=8.7 as=8.7 pd=61.45 ps=61.45
XRu0a l0 u0a VSS sky130_fd_pr__res_high_po W=1 L=218
XRu0b u0a u0b VSS sky130_fd_pr__res_high_po W=1 L=218
XRu0c u0b u0c VSS sky130_fd_pr__res_high_po W=1 L=218
XRu0d u0c iout VSS sky130_fd_pr__res_high_po W=1 L=218
Cw_l0 l0 VSS 2f

* ---- 6-bit R-2R ladder: NAND2 (b, pdb) -> driver -> 2R -> ladder node ----------------------------
* ladder bit 5: 32 LSB; branch 2R = two units
XMnab5 ndb5 b5 nxb5 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbb5 nxb5 pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpab5 ndb5 b5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbb5 ndb5 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnb5 lb5 ndb5 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdpb5 lb5 ndb5 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=24 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
XRb5a lb5 rb5 VSS sky130_fd_pr__res_high_po W=1 L=218
XRb5b rb5 n5 VSS sky130_fd_pr__res_high_po W=1 L=218
Cw_lb5 lb5 VSS 2f
* ladder bit 4: 16 LSB; branch 2R = two units
XMnab4 ndb4 b4 nxb4 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbb4 nxb4 pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpab4 ndb4 b4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbb4 ndb4 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnb4 lb4 ndb4 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdpb4 lb4 ndb4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=24 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
XRb4a lb4 rb4 VSS sky130_fd_pr__res_high_po W=1 L=218
XRb4b rb4 n4 VSS sky130_fd_pr__res_high_po W=1 L=218
Cw_lb4 lb4 VSS 2f
* ladder bit 3: 8 LSB; branch 2R = two units
XMnab3 ndb3 b3 nxb3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbb3 nxb3 pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpab3 ndb3 b3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbb3 ndb3 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnb3 lb3 ndb3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdpb3 lb3 ndb3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=24 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
XRb3a lb3 rb3 VSS sky130_fd_pr__res_high_po W=1 L=218
XRb3b rb3 n3 VSS sky130_fd_pr__res_high_po W=1 L=218
Cw_lb3 lb3 VSS 2f
* ladder bit 2: 4 LSB; branch 2R = two units
XMnab2 ndb2 b2 nxb2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbb2 nxb2 pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpab2 ndb2 b2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbb2 ndb2 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnb2 lb2 ndb2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdpb2 lb2 ndb2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=24 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
XRb2a lb2 rb2 VSS sky130_fd_pr__res_high_po W=1 L=218
XRb2b rb2 n2 VSS sky130_fd_pr__res_high_po W=1 L=218
Cw_lb2 lb2 VSS 2f
* ladder bit 1: 2 LSB; branch 2R = two units
XMnab1 ndb1 b1 nxb1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbb1 nxb1 pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpab1 ndb1 b1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbb1 ndb1 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnb1 lb1 ndb1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdpb1 lb1 ndb1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=24 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
XRb1a lb1 rb1 VSS sky130_fd_pr__res_high_po W=1 L=218
XRb1b rb1 n1 VSS sky130_fd_pr__res_high_po W=1 L=218
Cw_lb1 lb1 VSS 2f
* ladder bit 0: 1 LSB; branch 2R = two units
XMnab0 ndb0 b0 nxb0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnbb0 nxb0 pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpab0 ndb0 b0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpbb0 ndb0 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdnb0 lb0 ndb0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdpb0 lb0 ndb0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=24 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
XRb0a lb0 rb0 VSS sky130_fd_pr__res_high_po W=1 L=218
XRb0b rb0 n0 VSS sky130_fd_pr__res_high_po W=1 L=218
Cw_lb0 lb0 VSS 2f
* termination 2R to VSS through an always-low driver of the ladder size (input tied to VDD; its pfet,
* always off, has L=0.25 for leakage like every driver pfet)
XMdnterm lterm VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMdpterm lterm VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=24 nf=2 ad=5.22 as=5.22 pd=36.87 ps=36.87
XRterma lterm rterm VSS sky130_fd_pr__res_high_po W=1 L=218
XRtermb rterm n0 VSS sky130_fd_pr__res_high_po W=1 L=218
* series R between ladder nodes (one unit each)
XRs01 n0 n1 VSS sky130_fd_pr__res_high_po W=1 L=218
XRs12 n1 n2 VSS sky130_fd_pr__res_high_po W=1 L=218
XRs23 n2 n3 VSS sky130_fd_pr__res_high_po W=1 L=218
XRs34 n3 n4 VSS sky130_fd_pr__res_high_po W=1 L=218
XRs45 n4 n5 VSS sky130_fd_pr__res_high_po W=1 L=218
* 16th leg: ladder output (Thevenin VDD x b/64 behind R) + 3 Ru = 4 Ru, like a unary leg
XRo1 n5 o1 VSS sky130_fd_pr__res_high_po W=1 L=218
XRo2 o1 o2 VSS sky130_fd_pr__res_high_po W=1 L=218
XRo3 o2 iout VSS sky130_fd_pr__res_high_po W=1 L=218
Cw_n0 n0 VSS 5f
Cw_n1 n1 VSS 5f
Cw_n2 n2 VSS 5f
Cw_n3 n3 VSS 5f
Cw_n4 n4 VSS 5f
Cw_n5 n5 VSS 5f
Cw_lterm lterm VSS 2f
Cw_iout iout VSS 50f
.ends sirdop_dac
