* comp_offset: the comparator's input offset, as the loop sees it at RES (mismatch samples at tt)
* inp (RES) ramps slowly past inn (ref_hold) while the comparator decides every clock: the first
* decision that reads inp > inn gives the offset. Both inputs are driven as in the channel: through
* 1 kOhm (the output amplifier's and the az switch's resistance) onto 2 pF of kit MIM (the ADC load
* and the hold capacitor), at the output amplifier's trip level; the clock comes through a
* sky130_fd_sc_hd__buf_1 line buffer with 20 fF of wire, from 0.2 ns edges.
* Prints offset_mv (inp - inn at the trip) and offset_lsb in the chain's LSB at RES: 23 mV at tt (a
* constant here, read off an earlier tt run of the system deck: residue at RES per LSB of code).
.param vcmc = 0.70
Vdd VDD 0 {vdd}
* ramp of inp: -15 mV to +15 mV about vcmc over 300 decisions (0.1 mV a decision)
Vp ps 0 pwl(0 {vcmc - 0.015} 0.5u {vcmc - 0.015} 9.875u {vcmc + 0.015})
Rp ps inp 1k
XCp inp 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
Vn ns 0 {vcmc}
Rn ns inn 1k
XCn inn 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
* clock: 32 MHz, high for one clock in two (evaluate 31.25 ns, precharge 31.25 ns)
Vc cs 0 pulse(0 {vdd} 0.5u 0.2n 0.2n 31.05n 62.5n)
Xbc cs 0 0 VDD VDD clk sky130_fd_sc_hd__buf_1
Cwc clk 0 20f
Xc inp inn clk q qb VDD 0 sirdop_comp
Cq q 0 5f
.control
set num_threads=1
save v(inp) v(inn) v(q) v(clk) v(VDD)
tran 0.1n 9.9u 0 1n
* q against VDD, so that the threshold is half the supply at every corner
let qn = v(q)/v(VDD)
meas tran tq when qn=0.5 rise=1
meas tran dtrip find v(inp) at=tq
meas tran ntrip find v(inn) at=tq
let offset_mv = (dtrip - ntrip)*1000
* the chain's LSB at RES at tt: 23 mV
let offset_lsb = offset_mv/23
if abs(offset_mv) > 14
  echo "comp_offset: the trip lies outside the ramp; no figure"
  quit 1
end
print offset_mv offset_lsb
.endc
.end
