* sirdop_bias: beta-multiplier bias with start-up and power-down, VCM divider, held references (SKY130, schematic)
* Ports: pd (high = no current, every node to a rail), vcm (VDD/2, switched divider), ref_smp (high =
*   vref_lna and vref_buf track vcm, low = held), vref_lna, vref_buf (held references), ib_lna, ib_buf,
*   ib_box (10 uA each, sourced into the blocks), VDD, VSS. Design: doc/design.md, "Bias and references".
*   Junction areas: ad = as = 0.29 W um2 per finger end; Cw_ are estimated wire loads.

.subckt sirdop_bias pd vcm ref_smp vref_lna vref_buf ib_lna ib_buf ib_box VDD VSS

* ---- beta multiplier -------------------------------------------------------------------------------
* M1: W/L 16/2 (long for matching and output resistance; wide for a low Vgs at ss_cold, 1.62 V)
XM1 n1 n1 VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2 ad=3.5 as=3.5 pd=18 ps=18
* M2: four units of M1 (ratio K = 4), separate instances so each has its own mismatch draw
XM2a n2 n1 ns VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2 ad=3.5 as=3.5 pd=18 ps=18
XM2b n2 n1 ns VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2 ad=3.5 as=3.5 pd=18 ps=18
XM2c n2 n1 ns VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2 ad=3.5 as=3.5 pd=18 ps=18
XM2d n2 n1 ns VSS sky130_fd_pr__nfet_01v8 L=2 W=16 nf=2 ad=3.5 as=3.5 pd=18 ps=18
* R: sets the unit current (value trimmed by simulation to 10 uA at tt)
XRb ns VSS VSS sky130_fd_pr__res_high_po W=1 L=15
* PMOS mirror: M3 diode on the M2 side, M4 feeds M1; L = 1 for output resistance, W = 32 so that
* |Vgs| stays near 1.0 V (pfet_01v8's |Vth| is ~1.1 V at ss_cold) and M2 keeps its drain headroom
XM3 n2 n2 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=32 nf=4 ad=5.8 as=5.8 pd=20 ps=20
XM4 n1 n2 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=32 nf=4 ad=5.8 as=5.8 pd=20 ps=20

* ---- start-up ------------------------------------------------------------------------------------
XMs1 n2 x n1 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2 x pd VDD VDD sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMs3 x n1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- outputs: 10 uA each, sourced into the blocks ------------------------------------------------
XMo1 ib_lna n2 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=32 nf=4 ad=5.8 as=5.8 pd=20 ps=20
XMo2 ib_buf n2 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=32 nf=4 ad=5.8 as=5.8 pd=20 ps=20
XMo3 ib_box n2 VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=32 nf=4 ad=5.8 as=5.8 pd=20 ps=20

* ---- VCM divider: 2 x 7.5 kOhm (120 uA at 1.8 V), opened by a PMOS switch in PD -----------------
* The held vref_buf is the DAC's zero (1 LSB = VDD/1024 = 1.76 mV of VG), so it must be sampled
* within a fraction of a LSB every cycle. vref_lna and vref_buf are sampled together from vcm for
* 24 clocks a cycle; whatever the LNA's activity moved vref_lna by during the gate is shared into
* vcm, and so into vref_buf, when the switches close. With 2 x 30 kOhm (15 kOhm into ~31 pF, tau
* 0.47 us against the 0.75 us window) vref_buf kept part of it: after a wake it sat 6.8 mV (~4 LSB)
* low in the first cycle, 2 mV in the third (system deck at tt, doc/notes.md). 3.75 kOhm Thevenin:
* tau 0.12 us. Units matched (same geometry). The top switch is sized so that its on-resistance
* equals the bottom one's (W 8 put vcm 24 mV low with these legs, W 40 8 mV high).
XMvs vt pd VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=20 nf=2 ad=4.3 as=4.3 pd=22 ps=22
XRv1 vt vcm VSS sky130_fd_pr__res_high_po W=1 L=22.5
XRv2 vcm vb VSS sky130_fd_pr__res_high_po W=1 L=22.5
* bottom switch of about the top one's on-resistance keeps vcm at VDD/2 within a few mV
XMvsn vb pdb VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* 1 pF on vcm: the divider's noise bandwidth 1/(4 R C) ~ 3 MHz and the sampling kick are filtered
XCv vcm VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22

* ---- reference sample-and-hold: 20 pF for the LNA, 10 pF for the buffer (kT/C 14 and 20 uV, a
* constant through the gate), TG switches --------------------------------------------------------------
* nfet W = 8: at ss_cold (VDD/2 = 0.81 V) only the nfet conducts, ~10 kOhm, so the 10 pF settles to
* a small fraction of a LSB inside the 5 us wake wait (W = 1 left 3 LSB after a PD, doc/notes.md)
XMsn1 vcm ref_smp vref_lna VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.7 as=1.7 pd=9.2 ps=9.2
XMsp1 vcm smpb vref_lna VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.7 as=1.7 pd=9.2 ps=9.2
XMsn2 vcm ref_smp vref_buf VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.7 as=1.7 pd=9.2 ps=9.2
XMsp2 vcm smpb vref_buf VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.7 as=1.7 pd=9.2 ps=9.2
XMin smpb ref_smp VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMip smpb ref_smp VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vref_lna, held, is the gate of the LNA's M1b and the far side of its PMOS coupling Ccb: the
* pair's tail noise couples into it through those (~2 pF), and whatever the hold lets move there is
* differential. 4 pF let the tail's (bias-mirror) noise through at ~10 nV/rtHz at VIN; 20 pF
* (plan, section 10)
XCh1a vref_lna VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCh1b vref_lna VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCh1c vref_lna VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCh1d vref_lna VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
* vref_buf drives the buffer's 600/1 input gate (~3 pF): 10 pF keeps its kick a small share
XCh2a vref_buf VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCh2b vref_buf VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* ---- power-down: every node to a rail ----------------------------------------------------------------
XMpd1 n2 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpd2 n1 pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd3 x pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd4 vref_lna pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd5 vref_buf pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd6 vcm pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdi pdb pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMpdp pdb pd VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- estimated wire loads: the three ib lines run ~300 um to their blocks (0.1 fF/um) -------------
Cw_ib1 ib_lna VSS 30f
Cw_ib2 ib_buf VSS 30f
Cw_ib3 ib_box VSS 30f
Cw_n1 n1 VSS 5f
Cw_n2 n2 VSS 5f
Cw_vr1 vref_lna VSS 30f
Cw_vr2 vref_buf VSS 30f
.ends sirdop_bias
