* dac_zero: the DAC's zero as the loop sees it, in LSB (mismatch samples at tt)
* The whole AFE at its reset-part operating point: DAC at mid-code (512), the buffer's Cfi shorted
* (its OTA a follower of vref_buf), references tracking vcm, every line static through the AFE's
* line buffers, the transducer (BVD) on vin. The DAC's Thevenin voltage at mid-code is VDD/2; its
* current is zero only where the buffer's virtual ground sits at VDD/2, so the loop's code offset is
* (V(buffer VG) - VDD/2) / (VDD/1024). Prints zero_lsb and its two parts: vcm_lsb (the VCM
* divider's own error, held as vref_buf) and buf_lsb (the buffer OTA's offset, V(VG) - vref_buf).
.include top/sirdop_afe.spice
Vdd VDD 0 {vdd}
Vhi hi 0 {vdd}
Vlo lo 0 0
Xafe vin res cmp_q lo lo lo lo lo lo lo hi hi hi hi hi hi hi hi lo lo lo lo lo lo
+ hi hi hi hi lo lo lo lo hi hi hi lo lo lo lo VDD 0 sirdop_afe
* lines: t14..t0 (code 512), b5..b0, lna_rst buf_rst ref_smp int_a int_b xfer_a xfer_b az rst_sh
*        rst_a rst_b comp_clk thr_s thr_t pd
XCadc res 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
Rm 0 m1 500
Lm m1 m2 79.6u
Cm m2 vin 318p
C0 vin 0 200p
Rvin vin 0 10meg
.control
set num_threads=1
op
let lsb = v(VDD)/1024
let zero_lsb = (v(xafe.xc.idac) - v(VDD)/2)/lsb
let vcm_lsb = (v(xafe.xc.vref_buf) - v(VDD)/2)/lsb
let buf_lsb = (v(xafe.xc.idac) - v(xafe.xc.vref_buf))/lsb
print zero_lsb vcm_lsb buf_lsb
.endc
.end
