* sirdop_dacbuf: DAC buffer of the Sirdop receive channel (SKY130, schematic).
*
* Ports: iin vref_in out_fo rst pd ib out odrv VDD VSS
*   iin     the buffer's virtual ground (VG): the DAC current arrives here (OTA inverting input)
*   vref_in held reference vref_buf (VDD/2) for the OTA's non-inverting input; it sees the pair's
*           gate (Cgg ~2.7 pF at tt), so its hold capacitor should be >= 10 pF
*   out_fo  far plate of Cfo; connects to the LNA's virtual ground (cancellation node)
*   rst     high = Cfi shorted (integrator reset); the complement is made here
*   pd      high = powered down
*   ib      10 uA sourced into the cell by sirdop_bias (sunk by the NMOS diode Mb0)
* Ports beyond the plan's: out and odrv, the loop-break pair (joined in the AFE top).
*
* Function: inverting integrator of the DAC current on Cfi = 33 pF; its output drives Cfo = 12 pF
* into the LNA's VG, so a code above 512 (current into iin) makes out fall and pulls charge out of
* the LNA's VG: current gain Cfo/Cfi = 12/33 (both from one 3.0 pF MIM unit, 38.6 x 38.6 um:
* 11 units and 4 units, ratio exact by count).
*
* OTA: two-stage Miller. First stage NMOS pair into a PMOS mirror (NMOS input because pfet_01v8's
* |Vth| of 0.75-1.0 V leaves no room for a PMOS pair at VDD/2 = 0.81 V). Second stage push-pull:
* Mp6 from x, Mn7 from x through Cb (capacitively coupled, biased from ib through Rb); both halves
* drive the output, which carries 240 uA quiescent and sources or sinks several times that on a
* step. Miller Cc = 14 pF (83.5 x 83.5 um MIM) with Rz ~0.36 kOhm in series (res_high_po W=2 L=1).
* Loop (benches/dacbuf_loop.sp, DAC at mid-code on iin, real LNA VG on out_fo): crossover 27 MHz,
* PM 96 deg at tt; a one-pole loop of that speed lags a ramp by slope/(2 pi fc): 8 mV of VG at full
* scale, a constant in the window (a gain error of the code, not a nonlinearity).
* Budget at tt (simulated): 530 uA with the 10 uA of ib (tail 280, output stage 240); e_n 6.5 / 6.8 /
* 7.5 nV/rtHz at 0.5 / 1 / 1.5 MHz (.noise, buffer devices only), the input pair 88 % of it: its
* thermal noise sets the floor, and more first-stage current does not fit the 550 uA budget.
* Headroom (ss_cold, 1.62 V): pair source 0.16 V, d1 0.62 V, x 0.66 V; output linear 0.36-1.26 V
* (Mp6 and Mn7 keep Vds > 2 x Vdsat there). Worst sample: full scale (40 uA at ss_cold) for 7 clocks
* into Cfi (36.9 pF at cap-high) = 0.24 V plus the reset's residue; a transient with four full-scale
* samples of each sign in a row (ss_cold, real LNA) kept out within 0.584-1.091 V, ramps linear
* (1.08-1.10 V/us every sample), VG within 10 mV of vref in every window.
* Reset: rst closes the transmission gate across Cfi for the first clock of every sample; Cfi
* discharges with ~11 ns at ss_cold; 0.01-0.03 V of the previous sample remain after the guard.
* Wake-up: out within 1 mV of its reset level 2.5 us after ib appears (ss_cold), with rst high.
* DC path when the reset is open: MOS pseudo-resistor across Cfi (> 1e12 Ohm, noiseless in band);
* the VG's DC level is then set by the DAC's R_th, and the benches null the DC current.
* Loop-break port pair: out (the output net) and odrv (the output devices' drains) are two ports
* that the AFE top joins; benches/dacbuf_loop.sp breaks the loop there (Tian's method).
*
* Power-down (pd high): ib pulled to VSS, so tail and Mn7 carry nothing; the refresh switches tie g7
* and vbt to ib (VSS); x and d1 pulled to VDD (Mp6, Mp3, Mp4 off); iin pulled to VSS, and the reset
* gate is closed by pd too (rste = rst OR pd), so out follows iin to VSS. The DAC drives every leg to
* VSS in PD: with iin at VSS no resistor carries current. No node floats. Simulated at ff_hot, 3 us
* into PD: 23 nA (logic pfets have L=0.25 against leakage, see the control section).
*
* Junction areas: one finger of width W gives ad = as = 0.29*W um2, pd = ps = 2*(W+0.29) um; nf
* fingers share inner diffusions: ad = as = 0.29*W*(nf+1)/(2*nf), pd = ps = (nf+1)*(W/nf+0.29).
* MIM: c1 (bottom plate) on the driven node. Estimated wire loads (Cw_*): out 0.8 pF (bottom plates of
* Cfi and Cfo, ~22000 um2 at ~0.03 fF/um2, plus routing), out_fo 30 fF (route to the LNA), iin
* 30 fF, 10-20 fF on the internal nodes, 20 fF on each reset gate line.

.subckt sirdop_dacbuf iin vref_in out_fo rst pd ib out odrv VDD VSS

* ---- bias: the 10 uA from sirdop_bias lands in the NMOS diode Mb0 ------------------------------------
* L=0.5 like the tail and Mn7 it sets; 10 uA at W/L=20 (1 uA/sq) keeps Vgs ~0.6-0.7 V
XMb0 ib ib VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ---- first stage: NMOS pair (inverting input iin), PMOS mirror load ----------------------------------
* tail 30 x 10 uA = 300 uA; W/L=600 so Vdsat ~0.07 V leaves the pair's common source 0.16 V at
* ss_cold 1.62 V; gate from vbt, the RC-filtered copy of ib (see Rf, Cf)
XM5 cs vbt VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=300 nf=12 ad=47.125 as=47.125 pd=328.77 ps=328.77
* input pair 600 x 1 um (600 um2 per side: flicker), 150 uA each in weak inversion: gm 3.1 mS,
* thermal + flicker 4.3-4.5 nV/rtHz per device at 0.5 MHz (simulated); Cgg 2.7 pF each
XM1 d1 iin cs VSS sky130_fd_pr__nfet_01v8 L=1.0 W=600 nf=24 ad=90.625 as=90.625 pd=632.25 ps=632.25
XM2 x vref_in cs VSS sky130_fd_pr__nfet_01v8 L=1.0 W=600 nf=24 ad=90.625 as=90.625 pd=632.25 ps=632.25
* mirror load: L=0.18 (pfet_01v8 |Vth| 0.75 V here against 0.96 V at L=0.5) and W/L=1100 (weak
* inversion) put d1 at 0.62 V at ss_cold 1.62 V, 0.46 V above the pair's source; bodies at their
* own sources (s3, s4: no body effect); 0.57 kOhm degeneration (Rs3, Rs4) keeps the load's share of
* the noise at 0.9-1.0 nV/rtHz per device (0.5 MHz, simulated)
XM3 d1 d1 s3 s3 sky130_fd_pr__pfet_01v8 L=0.18 W=200 nf=10 ad=31.9 as=31.9 pd=223.19 ps=223.19
XM4 x d1 s4 s4 sky130_fd_pr__pfet_01v8 L=0.18 W=200 nf=10 ad=31.9 as=31.9 pd=223.19 ps=223.19
* ---- second stage: push-pull ------------------------------------------------------------------------
* Mp6 driven by x directly; its W (150/0.18) carries the 240 uA quiescent current with x 30 mV
* above d1, so the OTA's systematic offset stays below 1 mV (0.7 mV at tt: -38 nA at mid-code)
XM6 odrv x VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=150 nf=10 ad=23.925 as=23.925 pd=168.19 ps=168.19
* Mn7 driven by x through Cb (AC) and biased from ib through Rb (DC): 23 x Mb0 = 230 uA, weak to
* moderate inversion (gm 4.6 mS); both halves push: gm2 = gm6 + 0.88 x gm7 = 7.4 mS
XM7 odrv g7 VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=230 nf=10 ad=36.685 as=36.685 pd=256.19 ps=256.19
* refresh switches: g7 and vbt are tied to ib while rste is high (every sample's reset and in
* PD), so their RC filters (1.1 us, 5 us) do not slow wake-up
XMs7 g7 rste ib VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMst vbt rste ib VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- reset switch across Cfi ------------------------------------------------------------------------
* transmission gate: at ss_cold 1.62 V both devices are near threshold at mid-rail (simulated
* 169 kOhm.um nfet, 1 MOhm.um pfet at 0.81 V); 800 um each gives ~330 Ohm in the transient,
* tau = 11 ns with Cfi, 5 % residual after the 31 ns reset clock
XMrn iin rste out VSS sky130_fd_pr__nfet_01v8 L=0.15 W=800 nf=40 ad=118.9 as=118.9 pd=831.89 ps=831.89
XMrp iin rsteb out VDD sky130_fd_pr__pfet_01v8 L=0.15 W=800 nf=40 ad=118.9 as=118.9 pd=831.89 ps=831.89
* ---- DC path across Cfi: MOS pseudo-resistor (two PMOS with gate on source, back to back) ----------
XMpa prf iin iin iin sky130_fd_pr__pfet_01v8 L=2.0 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMpb prf out out out sky130_fd_pr__pfet_01v8 L=2.0 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- control: pdb = NOT pd; rsteb = NOR(rst, pd); rste = NOT rsteb (rst OR pd), buffered -------------
XMi1n pdb pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi1p pdb pd VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMo1n rn0 rst VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo2n rn0 pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMo1p on1 rst VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMo2p rn0 pd on1 VDD sky130_fd_pr__pfet_01v8 L=0.25 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
* inverters sized for ~1.2 pF of TG gate each: ~0.5 ns edges. Logic pfets have L=0.25: in PD some
* are off with VDD across them, and at L=0.15 pfet_01v8 leaks 32 nA/um at ff_hot (simulated)
XMi2n rste rn0 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMi2p rste rn0 VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=36 nf=4 ad=6.525 as=6.525 pd=46.45 ps=46.45
XMi3n rsteb rste VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad=1.74 as=1.74 pd=12.87 ps=12.87
XMi3p rsteb rste VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=36 nf=4 ad=6.525 as=6.525 pd=46.45 ps=46.45
* ---- power-down: ib (and through the refresh switches g7, vbt) to VSS; x, d1 to VDD; iin to VSS ----
XMq1 ib pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq3 x pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMq4 d1 pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* L=0.5 for low leakage on the virtual ground (~0.4 pA at tt)
XMq5 iin pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ---- resistors -------------------------------------------------------------------------------------
* load degeneration 0.57 kOhm (325 Ohm/sq x 1.25 sq + head): 85 mV at 150 uA, gm3 x Rs ~ 2.4
XRs3 VDD s3 VSS sky130_fd_pr__res_high_po W=2 L=2.5
XRs4 VDD s4 VSS sky130_fd_pr__res_high_po W=2 L=2.5
* Rb, Rf: 1.06 MOhm each (W=0.35 L=1080); Rb x (Cb + Cgg7) = 1.1 us: Mn7's gate follows x above
* 150 kHz. Rf x Cf = 5 us: ib's noise (Mb0's flicker, the bias mirror) reaches the tail only below
* 30 kHz (it was 4.5 nV/rtHz of the buffer's e_n at 0.5 MHz without this filter)
XRb ib g7 VSS sky130_fd_pr__res_high_po W=0.35 L=1080
XRf ib vbt VSS sky130_fd_pr__res_high_po W=0.35 L=1080
* Miller zero resistor ~0.36 kOhm
XRz ncz x VSS sky130_fd_pr__res_high_po W=2 L=1

* ---- capacitors (MIM ~2.0 fF/um2 at tt, simulated) ------------------------------------------------
* Cc 14 pF
XCc ncz odrv sky130_fd_pr__cap_mim_m3_1 W=83.5 L=83.5
* Cb 4 pF against Cgg7 ~0.55 pF: 88 % of x reaches Mn7's gate
XCb g7 x sky130_fd_pr__cap_mim_m3_1 W=44.7 L=44.7
* Cf 5 pF: tail-gate filter
XCf vbt VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50
* Cfi = 11 units of 3.0 pF = 33 pF (integrator)
XCfi1 iin out sky130_fd_pr__cap_mim_m3_1 W=38.6 L=38.6
XCfi2 iin out sky130_fd_pr__cap_mim_m3_1 W=38.6 L=38.6
XCfi3 iin out sky130_fd_pr__cap_mim_m3_1 W=38.6 L=38.6
XCfi4 iin out sky130_fd_pr__cap_mim_m3_1 W=38.6 L=38.6
XCfi5 iin out sky130_fd_pr__cap_mim_m3_1 W=38.6 L=38.6
XCfi6 iin out sky130_fd_pr__cap_mim_m3_1 W=38.6 L=38.6
XCfi7 iin out sky130_fd_pr__cap_mim_m3_1 W=38.6 L=38.6
XCfi8 iin out sky130_fd_pr__cap_mim_m3_1 W=38.6 L=38.6
XCfi9 iin out sky130_fd_pr__cap_mim_m3_1 W=38.6 L=38.6
XCfi10 iin out sky130_fd_pr__cap_mim_m3_1 W=38.6 L=38.6
XCfi11 iin out sky130_fd_pr__cap_mim_m3_1 W=38.6 L=38.6
* Cfo = 4 units = 12 pF (into the LNA's VG)
XCfo1 out_fo out sky130_fd_pr__cap_mim_m3_1 W=38.6 L=38.6
XCfo2 out_fo out sky130_fd_pr__cap_mim_m3_1 W=38.6 L=38.6
XCfo3 out_fo out sky130_fd_pr__cap_mim_m3_1 W=38.6 L=38.6
XCfo4 out_fo out sky130_fd_pr__cap_mim_m3_1 W=38.6 L=38.6

* ---- estimated wire loads ------------------------------------------------------------------------------
Cw_out out VSS 0.8p
Cw_fo out_fo VSS 30f
Cw_iin iin VSS 30f
Cw_x x VSS 10f
Cw_d1 d1 VSS 10f
Cw_cs cs VSS 10f
Cw_odrv odrv VSS 20f
Cw_g7 g7 VSS 5f
Cw_vbt vbt VSS 5f
Cw_rste rste VSS 20f
Cw_rsteb rsteb VSS 20f
.ends sirdop_dacbuf
