* sirdop_boxcar: ping-pong boxcar integrator, two PMOS-input cells and a class-AB output amplifier (SKY130, schematic)
* Ports: iin (virtual ground, Cro lands here), res (held residue), ref_hold (RES sampled while az),
*   int_a int_b xfer_a xfer_b az rst_sh rst_a rst_b thr_s thr_t (lines, doc/interfaces.md; thr_s and
*   thr_t step the comparator's threshold through small MIM capacitors into ref_hold), pd (high = powered
*   down), ib (10 uA in, the cascodes' gate), o_a od_a o_b od_b od_res (loop-break pairs: each OTA's
*   output and drain, joined in the AFE top), VDD, VSS. Design: doc/design.md, "Boxcar integrator".
*   Junction areas: ad = as = 0.29 W um2 per finger end; Cw_ are estimated wire loads and bottom plates.

.subckt sirdop_boxcar_cell iin m int intb rst rstb xfer xferb vbn vcn pdb o od VDD VSS
* ---- OTA -----------------------------------------------------------------------------------------
* PMOS input, diode-connected in reset: 55 uA in weak inversion, gm ~ 0.86 mS (the guard's
* settling of Cro through the diode: (Cro + 1.1 pF)/gm ~ 7 ns), gm/gds ~ 500 at L 1
XMp od x VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=256 nf=1 ad=74.24 as=74.24 pd=512.58 ps=512.58
* NMOS cascode (gate vcn = the ib port, 0.29 V above the source's gate: the source sits at ~0.22 V)
XMc od vcn nc VSS sky130_fd_pr__nfet_01v8 L=0.5 W=28 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58
* NMOS source: 5.5 x the ib diode (W 10, L 2) -> 55 uA. Its gate gn follows vbn while the cell is
* reset and is held (0.5 pF + its own ~0.7 pF) from the window's start to the next reset: the
* cell's input follows its source current one to one (1 mV of gate is 1.8 LSB), so the current must
* not move within a window; the other cell's switching kicks the shared vbn, and the held gate
* does not see it. A constant offset of the held value leaves x at the same level at both ends of
* the window, so it does not enter the window's charge.
XMn nc gn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=55 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58
XMgn gn rst vbn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgnd gn rstb gn VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XCh gn VSS sky130_fd_pr__cap_mim_m3_1 W=15.7 L=15.7
* Cbox: 0.484 pF drawn (15.4 um square) + the PMOS's gate-drain overlap (~16 fF, simulated) =
* 0.5 pF: window gain Cro/Cbox = 10
XCb x o sky130_fd_pr__cap_mim_m3_1 W=15.4 L=15.4
* ---- switches ------------------------------------------------------------------------------------
* int: iin to x. NMOS carries it at x = 0.5-0.75 V (~250 Ohm: 1.3 ns with Cro, a small part of
* the guard's settling of Cro through the diode); PMOS at ff_hot (x ~ 1.0 V).
XMin iin int x VSS sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMip iin intb x VDD sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* half-size dummies on x (source = drain = x): take back the channel charge the gate leaves on x
XMind x intb x VSS sky130_fd_pr__nfet_01v8 L=0.15 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMipd x int x VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* rst: x to o (auto-zero; Cbox discharged); ~1.2 kOhm, in the drain's path only (the diode's
* impedance at x stays 1/gm_p)
XMrn x rst o VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMrp x rstb o VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrnd x rstb x VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrpd x rst x VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* xfer: o to m (Cs 0.5 pF): ~0.5 ns
XMxn o xfer m VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMxp o xferb m VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- power-down: output (and x through rst) to VDD, so the PMOS is off ---------------------------
XMpd o pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- estimated wire loads and bottom plates ------------------------------------------------------
* x: short net over the cell and Cbox's top plate (5 fF); o: Cbox bottom plate (2% of 0.48 pF)
* plus ~40 um of route to the switches (4 fF); od, nc: device-to-device straps
Cw_x x VSS 5f
Cw_o o VSS 13f
Cw_od od VSS 2f
Cw_nc nc VSS 2f
Cw_gn gn VSS 5f
.ends sirdop_boxcar_cell

* ==================================================================================================
* Output amplifier: NMOS-input class-AB OTA, Cs from m, Csh to res, rst_sh, az and the hold capacitor.
.subckt sirdop_boxcar_amp m res ref_hold rst_sh rst_shb az azb thr_s thr_t vbp pd pdb od VDD VSS
* ---- capacitors ----------------------------------------------------------------------------------
* Cs 0.5 pF = 5 units of 0.1 pF (6.92 um square), bottom plates on m (driven by the cell)
XCs1 xo m sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCs2 xo m sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCs3 xo m sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCs4 xo m sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
XCs5 xo m sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92
* Csh: 0.096 pF drawn + the OTA's gate-drain overlaps (~4 fF) = 0.1 pF; gain Cs/Csh = 5
XCsh xo res sky130_fd_pr__cap_mim_m3_1 W=6.78 L=6.78
* ---- OTA -----------------------------------------------------------------------------------------
* NMOS input, diode-connected in reset: trip Vgs_n(80 uA) ~ 0.66-0.73 V = RES's reset level
XMn od xo VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* PMOS: 9.5 x the vbp diode (W 4, L 0.5, 10 uA) in reset -> ~80 uA (the wide device runs ~15%
* below the ratio); gate AC-coupled from xo
XMp od gp VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=38 nf=1 ad=11.02 as=11.02 pd=76.58 ps=76.58
* Cc 1 pF against ~0.1 pF of PMOS gate; bottom plate on gp (keeps xo's parasitic low)
XCc xo gp sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2
* ---- switches ------------------------------------------------------------------------------------
* rst_sh: xo to res at ~0.7 V (NMOS carries it: ~3 kOhm at ss_cold, so the auto-zero loop's
* switch pole stays above its crossover); half-size dummies on xo
XMrn xo rst_sh res VSS sky130_fd_pr__nfet_01v8 L=0.15 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMrp xo rst_shb res VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMrnd xo rst_shb xo VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMrpd xo rst_sh xo VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS gate to vbp in reset (vbp 0.4-0.9 V: NMOS only)
XMgp gp rst_sh vbp VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgpd gp rst_shb gp VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* az: res to ref_hold; NMOS W 4 at ~0.7 V: ~1.5 kOhm (4 kOhm at ss_cold) with 2 pF, inside the
* one clock of az
XMan res az ref_hold VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMap res azb ref_hold VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMand ref_hold azb ref_hold VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMapd ref_hold az ref_hold VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Hold capacitor 2 pF: kT/C 45 uV (0.002 LSB at RES); droop negligible (the off switch sees
* |Vgs| >= 0.6 V); equal to RES's 2 pF ADC load, so the comparator's kickback (~4 mV common
* mode) moves both of its inputs alike
XChold ref_hold VSS sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
* ---- threshold shift (doc/design.md, "Centred residue") ---------------------------------------
* A line that moves by dV between az's sample and the decision moves ref_hold by dV x Cx / C(ref_hold),
* C(ref_hold) ~ 2.07 pF (Chold, the comparator's gate, the az switches, wires). The step in LSB at RES
* is R_th x Cin / chain gain x Cx / C(ref_hold): VDD cancels, the rest moves with the corner.
* thr_s: search threshold -s. 2.44 um square (~13.3 fF with its edge): ~11.7 mV = 0.50 LSB of 23.4 mV
* at tt: the step in LSB is 23 % smaller at ff_hot and 23 % larger at ss_cold (chain bench), so 0.5 at
* tt leaves the two ends equally far from the half LSB
XCts thr_s ref_hold sky130_fd_pr__cap_mim_m3_1 W=2.44 L=2.44
* thr_t: tracking threshold +-t. 3.07 um square (~20.2 fF): ~17.8 mV = 0.76 LSB at tt, so that
* t >= 0.55 LSB at ff_hot (0.59; the step in LSB there is 23 % under tt, chain bench)
XCtt thr_t ref_hold sky130_fd_pr__cap_mim_m3_1 W=3.07 L=3.07
* ---- power-down ----------------------------------------------------------------------------------
XMpdr res pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* m to VDD like the cell outputs, so the off xfer switches see no voltage (a PMOS at Vgs = 0 leaks
* ~25 nA/um at ff_hot). L = 1, as XMpdg: m floats between transfers, and an L 0.15 device off at
* Vgs = 0 leaked into it at ff_hot
XMpdm m pdb VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpdh ref_hold pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the PMOS gate to VDD itself (the NMOS gate switch passes vbp = VDD only as VDD - Vt); L 1:
* gp floats through each transfer, and an L 0.15 device at Vgs = 0 leaks 4 nA into it at ff_hot
* (RES then drifted 1.6 mV per clock), L 1 leaks 1 pA
XMpdg gp pdb VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- estimated wire loads and bottom plates ------------------------------------------------------
* m: Cs bottom plates (2% of 0.5 pF) plus ~60 um from both cells (6 fF); res: Csh plate, ~60 um
* to the port; gp: Cc bottom plate (2% of 1 pF); ref_hold: ~60 um to the comparator; thr_s, thr_t:
* the step capacitors' bottom plates and ~100 um of route each, kept off ref_hold's side (a fF of
* coupling to ref_hold would move the step by 7 %)
Cw_xo xo VSS 4f
Cw_m m VSS 16f
Cw_res res VSS 8f
Cw_gp gp VSS 22f
Cw_hold ref_hold VSS 6f
Cw_od od VSS 2f
Cw_ths thr_s VSS 10f
Cw_tht thr_t VSS 10f
.ends sirdop_boxcar_amp

* ==================================================================================================
.subckt sirdop_boxcar iin res ref_hold int_a int_b xfer_a xfer_b az rst_sh rst_a rst_b thr_s thr_t pd ib o_a od_a o_b od_b od_res VDD VSS
* ---- bias ----------------------------------------------------------------------------------------
* ib enters through 29 kOhm of res_high_po (W 1, L 85; ~340 Ohm/sq simulated) into the NMOS diode:
* the diode's gate is vbn (the cells' sources are 5.5 of it, W 10 L 2) and the port itself is vcn,
* 0.29 V above it, for the cascodes (their sources then sit at ~0.22 V). No other current feeds vcn,
* so the output amplifier's bias (vbp) cannot disturb the cells.
XRc ib vbn VSS sky130_fd_pr__res_high_po W=1 L=85
XMb1 vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 3 pF on vbn: the cells hold their source gates through each window, and it keeps the kicks of
* switching small between windows. 20 pF on the ib port (vcn, the cascodes' gates, which are not
* held): with the 29 kOhm it is an RC filter (corner ~270 kHz) on the bias line. The integrating
* cell's source sits ~0.1 V above its saturation edge, so its current follows the cascode's gate
* through the source's gds; with 2 pF here the bias core's noise reached VIN that way (9 % of the
* in-band noise at ss_hot, 0.8 % with 20 pF). It settles in ~0.6 us after a wake.
XCbn vbn VSS sky130_fd_pr__cap_mim_m3_1 W=38.6 L=38.6
XCcn1 ib VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCcn2 ib VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCcn3 ib VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCcn4 ib VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
* 10 uA into the PMOS diode vbp (the output amplifier's PMOS is 9.5 of it: ~80 uA); the cascode
* Mb2c keeps vbp's swings (the amplifier's coupled gate is reconnected to it every sample) off vbn
XMb2 nb2 vbn VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMb2c vbp ib nb2 VSS sky130_fd_pr__nfet_01v8 L=0.5 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMb3 vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 pF on vbp (to VDD, the PMOS source)
XCbp VDD vbp sky130_fd_pr__cap_mim_m3_1 W=31.5 L=31.5
* ---- complements of the control lines (small inverters; L 0.3: a third of the leakage at ff_hot) --
XIn1 int_ab int_a VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XIp1 int_ab int_a VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn2 int_bb int_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XIp2 int_bb int_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn3 rst_ab rst_a VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XIp3 rst_ab rst_a VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn4 rst_bb rst_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XIp4 rst_bb rst_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn5 xfer_ab xfer_a VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XIp5 xfer_ab xfer_a VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn6 xfer_bb xfer_b VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XIp6 xfer_bb xfer_b VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn7 rst_shb rst_sh VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XIp7 rst_shb rst_sh VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn8 azb az VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XIp8 azb az VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIn9 pdb pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
XIp9 pdb pd VDD VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- cells and output amplifier ------------------------------------------------------------------
Xa iin m int_a int_ab rst_a rst_ab xfer_a xfer_ab vbn ib pdb o_a od_a VDD VSS sirdop_boxcar_cell
Xb iin m int_b int_bb rst_b rst_bb xfer_b xfer_bb vbn ib pdb o_b od_b VDD VSS sirdop_boxcar_cell
Xo m res ref_hold rst_sh rst_shb az azb thr_s thr_t vbp pd pdb od_res VDD VSS sirdop_boxcar_amp
* ---- power-down: bias nodes to rails -------------------------------------------------------------
XMpd1 ib pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd3 vbn pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd2 vbp pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- estimated wire loads ------------------------------------------------------------------------
* iin: ~80 um from the port to both cells' int switches; ib, vbp, vcn: decoupling bottom plates and
* ~100 um of route each; control complements ~20 um each
Cw_iin iin VSS 10f
Cw_ib ib VSS 50f
Cw_vbn vbn VSS 70f
Cw_vbp vbp VSS 50f
Cw_nb2 nb2 VSS 2f
Cw_c1 int_ab VSS 2f
Cw_c2 int_bb VSS 2f
Cw_c3 rst_ab VSS 2f
Cw_c4 rst_bb VSS 2f
Cw_c5 xfer_ab VSS 2f
Cw_c6 xfer_bb VSS 2f
Cw_c7 rst_shb VSS 2f
Cw_c8 azb VSS 2f
Cw_c9 pdb VSS 2f
.ends sirdop_boxcar
