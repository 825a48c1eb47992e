* sirdop_dacbuf: DAC buffer, two-stage Miller integrator with Cfi 33 pF and Cfo 12 pF (SKY130, schematic)
* Ports: iin (virtual ground, DAC current in), vref_in (held VDD/2), out_fo (Cfo's far plate, to the
*   LNA's virtual ground), rst (high = Cfi shorted), pd (high = powered down), ib (10 uA in), out and
*   odrv (loop-break pair: output net and output devices, joined in the AFE top), VDD, VSS.
* Design: doc/design.md, "DAC buffer". Junction areas: ad = as = 0.29 W um2 per finger end, nf fingers
* share inner diffusions; Cw_ are estimated wire loads (out: bottom plates of Cfi and Cfo).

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
