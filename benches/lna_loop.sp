* lna_loop: phase margin of the LNA's OTA loop, with the DAC buffer and the boxcar attached
*
* The whole AFE (top/sirdop_afe.spice) at its in-gate operating point: LNA integrating (lna_rst = 0,
* its DC path the 2 MOhm across Cri), DAC at mid-code (512), DAC buffer held at its reset level
* (buf_rst = 1: its output is driven, as in the window, by its own closed loop), boxcar cell A
* connected and auto-zeroed (its input the virtual ground that the window sees), references
* tracking. Every line is a static level through the AFE's line buffers; the transducer (BVD) hangs
* on vin. Tian's method at the 0 V probe Vlb between vg and the OTA's inverting gates: one AC run
* with the probe's voltage, one with a current injected at vg; T from both. Prints pm_deg, ugf_mhz,
* the loop gain at 1 MHz, and the operating-point offsets of the integrator outputs from their reset
* levels (fails, printing no pm_deg, if any is over 50 mV).
.include top/sirdop_afe.spice
Vdd VDD 0 {vdd}
* static lines: 1 = VDD, 0 = VSS
Vhi hi 0 {vdd}
Vlo lo 0 0
Xafe vin res cmp_q lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi lo lo lo lo lo lo
+ lo hi hi hi lo lo lo lo hi hi lo lo lo vg vgi bo bo boa boa bob bob res VDD 0 sirdop_afe_open
* the loop broken at the LNA's pair (vg summing node, vgi the OTA's gates): Tian's voltage probe
Vlb vg vgi 0
* lines: t14..t0 (t7..t0 high: code 512), b5..b0 low, lna_rst buf_rst ref_smp int_a int_b xfer_a
*        xfer_b az rst_sh rst_a rst_b comp_clk pd
XCadc res 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
* transducer: C0 200 pF || 500 Ohm + 79.6 uH + 318 pF to a quiet EMF
Rm 0 m1 500
Lm m1 m2 79.6u
Cm m2 vin 318p
C0 vin 0 200p
* the transducer's DC return (its bias resistor): gives vin a DC level, 10 MOhm
Rvin vin 0 10meg
* Tian's current probe into the summing node (vg is the + side of Vlb)
Ip 0 vg dc 0 ac 0
.control
set num_threads=1
op
let off_lna = abs(v(xafe.vlna) - v(xafe.vref_lna))*1000
let off_buf = abs(v(bo) - v(xafe.vref_buf))*1000
let op_offset_mv = off_lna
if off_buf > off_lna
  let op_offset_mv = off_buf
end
print off_lna off_buf v(xafe.vlna) v(xafe.vref_lna) v(bo)
alter @vlb[acmag] = 1
ac dec 40 1e4 1e9
alter @vlb[acmag] = 0
alter @ip[acmag] = 1
ac dec 40 1e4 1e9
let av1 = ac1.v(vg)
let ai1 = ac1.i(vlb)
let av2 = ac2.v(vg)
let ai2 = ac2.i(vlb)
let tl = -1/(1-1/(2*(ai1*av2-av1*ai2)+av1+ai2))
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf when tdb=0 fall=1
meas ac phc find tph when tdb=0 fall=1
meas ac t1m find tdb at=1e6
let ugf_mhz = ugf/1e6
let pm = 180 + phc
let op_offset_mv = op1.op_offset_mv
print op_offset_mv
if op_offset_mv > 50
  echo "lna_loop: operating point off by more than 50 mV; no phase margin printed"
else
  let pm_deg = pm
  print pm_deg ugf_mhz t1m
end
.endc
.end
