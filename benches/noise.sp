* noise: input-referred noise of the channel at VIN (a .noise estimate), dynamic range
*
* The whole AFE in the window state that the dynamic-range row means: LNA integrating (lna_rst = 0),
* DAC at mid-code, DAC buffer integrating (buf_rst = 0), boxcar cell A connected and integrating
* (int_a = 1, rst_a = 0) with its source gate held (its switch open), references held (ref_smp = 0);
* cell B reset and off iin (int_b = 0, its state does not reach iin), the output amplifier reset.
* Lines are static levels through the line buffers.
* Nodes with no DC path in this state get DC-only bench servos: a VCCS driven through a 1e6 s
* low-pass (corner 1.6e-7 Hz), so each acts at DC only and is silent and open at every analysed
* frequency. They set: the buffer's VG (nulls the DAC's mid-code current, which the buffer's
* high-value DC path would turn into a rail-to-rail offset), the two held references (to vcm), the
* LNA's AC-coupled PMOS gates pga / pgb (to vpg, the level their switches refresh them to), cell A's
* held source gate (to vbn, the level its switch samples) and cell A's input x (its output to its
* reset level, o = x). The deck prints each servo's offset and null current, and prints no figure if
* an integrator output (LNA, buffer, cell A) sits more than 50 mV from its reset level.
* Output: the voltage across Cro (vlna - iout), whose change over a window is the window charge /
* Cro. Runs: .noise 0.5-1.5 MHz with per-device contributions and .ac for the VIN transfer
* (in band); .noise and .ac 10 kHz-200 MHz (sampled estimate). sirdop/noise.py (post) integrates:
* dr_db (in band, the specification's figure), dr_sampled_db (the plan, section 5), shares.
.include top/sirdop_afe.spice
Vdd VDD 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Xafe vin res cmp_q lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi lo lo lo lo lo lo
+ lo lo lo hi lo lo lo lo hi lo hi lo lo lo lo VDD 0 sirdop_afe
* lines: t14..t0 (code 512), b5..b0, lna_rst buf_rst ref_smp int_a int_b xfer_a xfer_b az rst_sh
*        rst_a rst_b comp_clk thr_s thr_t pd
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
* LNA PMOS gates: held on their coupling capacitors through the window (switches open)
Esga esga 0 xafe.xc.xlna.vpg xafe.xc.xlna.pga 1
Rsga esga efga 1
Csga efga 0 1e6
Gsga 0 xafe.xc.xlna.pga efga 0 1e-6
Esgb esgb 0 xafe.xc.xlna.vpg xafe.xc.xlna.pgb 1
Rsgb esgb efgb 1
Csgb efgb 0 1e6
Gsgb 0 xafe.xc.xlna.pgb efgb 0 1e-6
* boxcar cell A: held source gate gn (to vbn), and the integrator (output o to its reset level x;
* o above x means x sits below the trip point, so current goes into x)
Esgn esgn 0 xafe.xc.xbox.vbn xafe.xc.xbox.xa.gn 1
Rsgn esgn efgn 1
Csgn efgn 0 1e6
Ggn 0 xafe.xc.xbox.xa.gn efgn 0 1e-6
Esx esx 0 xafe.box_o_a xafe.xc.xbox.xa.x 1
Rsx esx efx 1
Csx efx 0 1e6
Gsx 0 xafe.xc.xbox.xa.x efx 0 1e-6
.control
set num_threads=1
set filetype=ascii
op
* integrator outputs against their reset levels (mV)
let off_lna_mv = abs(v(xafe.xc.vlna) - v(xafe.xc.vref_lna))*1000
let off_buf_mv = abs(v(xafe.buf_out) - v(xafe.xc.vref_buf))*1000
let off_box_mv = abs(v(xafe.box_o_a) - v(xafe.xc.xbox.xa.x))*1000
* the other servos' offsets (mV) and every servo's null current (nA, into its node)
let off_vrl_mv = abs(v(xafe.xc.vcm) - v(xafe.xc.vref_lna))*1000
let off_vrb_mv = abs(v(xafe.xc.vcm) - v(xafe.xc.vref_buf))*1000
let off_pga_mv = abs(v(xafe.xc.xlna.vpg) - v(xafe.xc.xlna.pga))*1000
let off_pgb_mv = abs(v(xafe.xc.xlna.vpg) - v(xafe.xc.xlna.pgb))*1000
let off_gn_mv = abs(v(xafe.xc.xbox.vbn) - v(xafe.xc.xbox.xa.gn))*1000
let null_na = v(ef)*1e-4*1e9
let null_vrl_na = v(efl)*1e-3*1e9
let null_vrb_na = v(efb)*1e-3*1e9
let null_pga_na = v(efga)*1e-6*1e9
let null_pgb_na = v(efgb)*1e-6*1e9
let null_gn_na = v(efgn)*1e-6*1e9
let null_box_na = v(efx)*1e-6*1e9
let op_offset_mv = off_lna_mv
if off_buf_mv > op_offset_mv
  let op_offset_mv = off_buf_mv
end
if off_box_mv > op_offset_mv
  let op_offset_mv = off_box_mv
end
print off_lna_mv off_buf_mv off_box_mv null_na null_box_na op_offset_mv
print off_vrl_mv off_vrb_mv off_pga_mv off_pgb_mv off_gn_mv
print null_vrl_na null_vrb_na null_pga_na null_pgb_na null_gn_na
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
