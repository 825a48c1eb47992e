* sirdop_lna: capacitively coupled current LNA, cascoded current-reuse two-stage OTA (SKY130, schematic)
* Ports: vin (transducer), vg (virtual ground, Cfo lands here), vgi (the OTA's inverting gates; the
*   loop-break pair with vg, joined in the AFE top), vref_in (held VDD/2), vlna (output), iout (Cro's
*   far plate, into the boxcar), rst (high = Cri shorted), pd (high = powered down), ib (10 uA in),
*   VDD, VSS. Design: doc/design.md, "LNA". Drawn: layout/sirdop_lna.py (no estimated wire loads here;
*   the extraction carries the wiring). Junction areas: ad = as = 0.29 W um2 per finger end.

.subckt sirdop_lna vin vg vgi vref_in vlna iout rst pd ib VDD VSS

* ---- capacitors: MIM 50 x 50 um units (5.0 pF each at tt), Cin and Cri from the same unit -------
XCin1 vin vg sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCin2 vin vg sky130_fd_pr__cap_mim_m3_1 W=50 L=50
* Cri = Cin: integrator gain 1, so the output stays in range while the loop acquires
XCri1 vg vlna sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCri2 vg vlna sky130_fd_pr__cap_mim_m3_1 W=50 L=50
* Cro = 5 pF: current gain Cro/Cri = 0.5 into the boxcar (window gain Cro/Cbox = 10)
XCro vlna iout sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* ---- reset switch and DC path across Cri ----------------------------------------------------------
* Transmission gate at mid-rail: the nfet carries it (pfet_01v8 is nearly off at VDD/2 below 1.8 V).
* The reset lasts one clock (31.25 ns) per sample, so Cri must discharge in it at ss_cold, where the
* nfet has only ~0.2 V of overdrive at VDD/2: W = 8 left most of the previous sample on Cri there
* (~17 kOhm, tau 170 ns), and the output walked from sample to sample. W = 120 (15 fingers of 8)
* gives ~1 kOhm at ss_cold; the residue is measured in doc/notes.md. A complete reset also makes the
* switch's charge injection the same every sample (it always opens from vg = vlna = vref).
XMrn vg rst vlna VSS sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=15 ad=18.6 as=18.6 pd=137 ps=137
XMrp vg rstb vlna VDD sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.7 as=1.7 pd=9.2 ps=9.2
* inverter for the complement; pfet L = 0.25 (at L = 0.15 an off pfet leaks ~30 nA/um at ff_hot)
XMir rstb rst VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMipr rstb rst VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* DC path across Cri while the reset is open: 2 MOhm of res_high_po (0.35 x 2000 um). A MOS
* pseudo-resistor does not serve here: pfet_01v8's |Vth| ~ 1 V leaves it at > 1e15 Ohm, below the
* simulator's gmin and the junction leakage, so the operating point would be set by leakage. 2 MOhm
* is 125x the 16 kOhm of Cri at 0.5 MHz; its noise current is 1.3 nV/rtHz at VIN at 0.5 MHz.
XRdc vg vlna VSS sky130_fd_pr__res_high_po W=0.35 L=2000

* ---- bias: 10 uA in, mirrors -------------------------------------------------------------------------
* NMOS diode for the 10 uA reference
XMb1 ib ib VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 10 uA into the PMOS diode pb (reference for the PMOS tail)
XMb2 pb ib VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMb3 pb pb VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS cascode bias: 10 uA through diode + 50 kOhm: ncas ~ Vgs + 0.5 V puts the pair drains
* ~0.15 V above the pair's common source
XMb4 ncas pb VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRnc ncas ncd VSS sky130_fd_pr__res_high_po W=1 L=155
XMb5 ncd ncd VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* ---- first stage --------------------------------------------------------------------------------
* PMOS tail 30 x 10 uA = 300 uA; wide so it stays saturated with ~0.1 V at ss_cold, 1.62 V
XMpt sp pb VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=240 nf=24 ad=36.3 as=36.3 pd=254 ps=254
* PMOS input pair: 200 um x 0.5 um each (100 um2: flicker), weak inversion for gm/Id ~ 20 and a
* low |Vgs| (the current-reuse stack must fit 1.62 V); body tied to the common source
XM2a p1a pga sp sp sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=8 ad=32.6 as=32.6 pd=110 ps=110
XM2b p1b pgb sp sp sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=8 ad=32.6 as=32.6 pd=110 ps=110
* AC coupling of the PMOS gates: 5 pF against ~0.5 pF of gate keeps 90% of the PMOS gm
XCca vgi pga sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCcb vref_in pgb sky130_fd_pr__cap_mim_m3_1 W=50 L=50
* gate bias switches, closed with rst: the gates start each sample at vpg (and after PD at once);
* open, they hold the gates for the rest of the sample (7 clocks), with ~0 V across them
XMsa pga rst vpg VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsb pgb rst vpg VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* vpg replica: 1/30 of a pair device at 5 uA (the pair's 150 uA / 30), its source 0.25 V (5 uA x
* 50 kOhm) below VDD, so the pair's common source sits at VDD - 0.25 V and the PMOS tail keeps 0.25 V
* at every corner
XRvp VDD vps VSS sky130_fd_pr__res_high_po W=1 L=155
XMvp vpg vpg vps VDD sky130_fd_pr__pfet_01v8 L=0.5 W=6.67 nf=1 ad=1.93 as=1.93 pd=13.9 ps=13.9
XMvn vpg ib VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2.5 nf=1 ad=0.73 as=0.73 pd=5.58 ps=5.58
* PMOS cascodes, gates at VSS: pfet_01v8's |Vgs| ~ 1.0-1.1 V at this density puts the pair drains
* 0.27 V (ss_cold, 1.62 V) to 0.9 V (ff_hot) below the common source, with no bias line at all
XM4a out1a VSS p1a VDD sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=8 ad=32.6 as=32.6 pd=110 ps=110
XM4b out1b VSS p1b VDD sky130_fd_pr__pfet_01v8 L=0.5 W=200 nf=8 ad=32.6 as=32.6 pd=110 ps=110
* NMOS cascodes
XM3a out1a ncas n1a VSS sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=4 ad=18.1 as=18.1 pd=56 ps=56
XM3b out1b ncas n1b VSS sky130_fd_pr__nfet_01v8 L=0.5 W=100 nf=4 ad=18.1 as=18.1 pd=56 ps=56
* NMOS input pair: 200 um x 0.5 um each. 400 x 1 (4x the area, for flicker) gave ~0.5 dB of dynamic
* range, but after a wake at ss_cold the LNA was not settled in the first T/R cycle (doc/notes.md)
XM1a n1a vgi sn VSS sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=8 ad=32.6 as=32.6 pd=110 ps=110
XM1b n1b vref_in sn VSS sky130_fd_pr__nfet_01v8 L=0.5 W=200 nf=8 ad=32.6 as=32.6 pd=110 ps=110
* NMOS tail in two parts. Mtf, a fixed 20 x 10 uA mirror of the ib diode, carries ~3/4 of the PMOS
* tail's 300 uA; Mcm, driven by the load midpoint (common-mode feedback), carries the rest (~77 uA
* at tt, 54-123 uA over the corners). With all 300 uA in Mcm and 4.4 kOhm loads the common-mode
* loop's gain above its zero (gm_cm x R/2) was ~8 and a 2 uA kick at cm rang at ~160 MHz, decaying
* only ~3x a period at ff_hot (doc/notes.md); with Mcm at a quarter of the current it settles with
* one small undershoot. Mcm's current density is the first cut's, so cm, and the second stage's
* current that it sets, stay where they were.
XMtf sn ib VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=100 nf=4 ad=18.1 as=18.1 pd=56 ps=56
XMcm sn cm VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=36 nf=4 ad=6.5 as=6.5 pd=24 ps=24
* Load: 2 x 4.4 kOhm (A1 = (gmn + gmp) x 4.4k ~ 20-25: the second stage's Mn2/Mn3 were ~10 nV/rtHz
* each at VIN with A1 ~ 10); the loads carry only the differential current, so the DC levels stay;
* midpoint is the common-mode sense
XRla out1a cm VSS sky130_fd_pr__res_high_po W=1 L=11
XRlb out1b cm VSS sky130_fd_pr__res_high_po W=1 L=11
* common-mode loop compensation: the loop (cm -> Mcm -> sn -> pair -> out1 -> cm) has gain ~3 and
* poles at sn and out1 near 0.5-1 GHz; without a dominant pole it oscillated (0.25 V p-p at cm,
* doc/notes.md). 5 pF puts one at ~30 MHz; the midpoint is quiet for differential signals.
XCcm cm VSS sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* ---- second stage: push-pull, ~26 uA per branch ---------------------------------------------------
* Mn2, Mn3 sit at Mcm's Vgs, so the common-mode loop sets their current: 14/1 carries 26 uA at tt
* (33 uA at ff_hot). L = 1 rather than 0.5 for 2.3x the area: their flicker, divided only by the
* first stage's gain, was ~10 nV/rtHz each at VIN
XMn2 vlna out1b VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=14 nf=2 ad=3.0 as=3.0 pd=16 ps=16
XMn3 pm out1a VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=14 nf=2 ad=3.0 as=3.0 pd=16 ps=16
* PMOS mirror 1:1 (its pole gm/C ~ 0.4 mS / 0.05 pF is far above the 30 MHz crossover)
XMp3 pm pm VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=2 ad=2.6 as=2.6 pd=14 ps=14
XMp2 vlna pm VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=12 nf=2 ad=2.6 as=2.6 pd=14 ps=14

* ---- power-down: every bias node to a rail, output to VSS -------------------------------------------
XMpdi pdb pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XMpdip pdb pd VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd1 ib pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd2 pb pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMpd3 ncd pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd5 cm pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd6 pm pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd8 vpg pdb VDD VDD sky130_fd_pr__pfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the held PMOS gates to VDD; L = 1 so that, off, they leak ~pA into the held gates at ff_hot
XMpd9 pga pdb VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd10 pgb pdb VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpd7 vlna pd VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends sirdop_lna
