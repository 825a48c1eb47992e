* noise: input-referred noise of the channel at VIN (a .noise estimate), dynamic range
*
* The whole AFE at its in-gate operating point: LNA integrating (lna_rst = 0), DAC at mid-code,
* DAC buffer integrating (buf_rst = 0), boxcar cell A connected and auto-zeroed (the virtual
* ground the window integrates into), references held; lines static through the line buffers.
* The buffer's VG carries the DAC's DC current at mid-code, which its high-value DC path would turn
* into a rail-to-rail offset: a bench servo (a VCCS from the buffer's output error through a 1e6 s
* low-pass, so it acts at DC only and is silent and open at every analysed frequency) nulls it.
* The deck prints the nulled current and every integrator's offset from its reset level, and
* prints no figure if one is over 50 mV.
* Output: the voltage across Cro (vlna - iout), whose change over a window is the window charge /
* Cro. Runs: .noise 0.5-1.5 MHz with per-device contributions and .ac for the VIN transfer
* (in band); .noise and .ac 10 kHz-200 MHz (sampled estimate). sirdop/noise.py (post) integrates:
* dr_db (in band, the specification's figure), dr_sampled_db (architecture section 5), shares.
.include top/sirdop_afe.spice
Vdd VDD 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Xafe vin res cmp_q lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi lo lo lo lo lo lo
+ lo lo lo hi lo lo lo lo hi hi lo lo lo VDD 0 sirdop_afe
* lines: t14..t0 (code 512), b5..b0, lna_rst buf_rst ref_smp int_a int_b xfer_a xfer_b az rst_sh
*        rst_a rst_b comp_clk pd
XCadc res 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
* transducer (BVD): its 500 Ohm is a noise source of the channel's input
Vemf emf 0 dc 0 ac 1
Rm emf m1 500
Lm m1 m2 79.6u
Cm m2 vin 318p
C0 vin 0 200p
Rvin vin 0 10meg
* References held (ref_smp = 0), as through the gate: the held levels carry no in-band noise of the
* VCM divider. Their hold nodes have no DC path, so two more DC-only servos set them to vcm.
Esl esl 0 xafe.xc.vcm xafe.xc.vref_lna 1
Rsl esl efl 1
Csl efl 0 1e6
Gsl 0 xafe.xc.vref_lna efl 0 1e-3
Esb esb 0 xafe.xc.vcm xafe.xc.vref_buf 1
Rsb esb efb 1
Csb efb 0 1e6
Gsb 0 xafe.xc.vref_buf efb 0 1e-3
* DC servo on the buffer's VG (bench only, see above)
Esv es 0 xafe.buf_out xafe.xc.vref_buf 1
Rsv es ef 1
Csv ef 0 1e6
Gsv 0 xafe.xc.idac ef 0 1e-4
.control
set num_threads=1
set filetype=ascii
op
let off_lna_mv = abs(v(xafe.xc.vlna) - v(xafe.xc.vref_lna))*1000
let off_buf_mv = abs(v(xafe.buf_out) - v(xafe.xc.vref_buf))*1000
let null_na = v(ef)*1e-4*1e9
let op_offset_mv = off_lna_mv
if off_buf_mv > op_offset_mv
  let op_offset_mv = off_buf_mv
end
print off_lna_mv off_buf_mv null_na op_offset_mv
if op_offset_mv > 50
  echo "noise: an integrator sits more than 50 mV from its reset level; no figure"
  quit 1
end
noise v(xafe.xc.vlna, xafe.xc.iout) Vemf lin 21 0.5e6 1.5e6 1
setplot noise1
write noise_inband.raw all
ac lin 21 0.5e6 1.5e6
let h = v(xafe.xc.vlna, xafe.xc.iout)/v(vin)
write ac_inband.raw h
noise v(xafe.xc.vlna, xafe.xc.iout) Vemf dec 25 1e4 2.2e8
setplot noise3
write noise_wide.raw onoise_spectrum
ac dec 25 1e4 2.2e8
let h = v(xafe.xc.vlna, xafe.xc.iout)/v(vin)
write ac_wide.raw h
.endc
.end
