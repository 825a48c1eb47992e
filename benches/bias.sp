* bias: start-up of sirdop_bias from the zero-current state after power-down release
* The bias is held in PD (every node at a rail, no current) and released by a sky130_fd_sc_hd buffer
* driven with a 0.2 ns edge; its three outputs feed the real LNA, DAC buffer and boxcar (each held in
* its reset state, as outside the gate, and powered down with the bias), each through a 0 V probe.
* startup_us is the time from the release (pd crossing VDD/2) until every output current and vcm are
* within 2% of their settled values (taken 25 us after release), and stay there.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
Vdd VDD 0 {vdd}
* controller-side pd line: 1 until 2 us, then 0 (0.2 ns edges), through a buf_2 as on the chip
Vpdin pdin 0 pwl(0 {vdd} 2u {vdd} 2.0002u 0)
Xbpd pdin 0 0 VDD VDD pd sky130_fd_sc_hd__buf_2
Vsmp smpin 0 {vdd}
Xbsm smpin 0 0 VDD VDD smp sky130_fd_sc_hd__buf_2
Xb pd vcm smp vref_lna vref_buf ib1 ib2 ib3 VDD 0 sirdop_bias
* loads
Vp1 ib1 ib1l 0
Vp2 ib2 ib2l 0
Vp3 ib3 ib3l 0
Xl vin vg vg vref_lna vlna iout pd pd ib1l VDD 0 sirdop_lna
Cvin vin 0 200p
Rio iout vref_lna 1k
Vhi hi 0 {vdd}
Vlo lo 0 0
* DAC buffer in reset; its Cfo on a 10 pF stand-in for the LNA's virtual ground at its reference
Xbf vgb vref_buf fo hi pd ib2l bfo bfo VDD 0 sirdop_dacbuf
XCvg fo vref_lna sky130_fd_pr__cap_mim_m3_1 W=50 L=50
* boxcar: cell A connected and auto-zeroed, B idle, output amplifier reset; iin from a 5 pF Cro
Xbx bin res refh hi lo lo lo lo hi hi hi pd ib3l boa boa bob bob res VDD 0 sirdop_boxcar
XCro bin vref_lna sky130_fd_pr__cap_mim_m3_1 W=50 L=50
.ic v(vcm)=0 v(vref_lna)=0 v(vref_buf)=0
.control
set num_threads=1
save v(VDD) v(pd) v(vcm) i(vp1) i(vp2) i(vp3) v(vref_lna)
tran 2n 27u 0 5n uic
let half = v(VDD)[0]/2
meas tran trel when v(pd)=half fall=1
meas tran i1f find i(vp1) at=27u
meas tran i2f find i(vp2) at=27u
meas tran i3f find i(vp3) at=27u
meas tran vcmf find v(vcm) at=27u
* last time each signal is outside +-2% of its settled value
let e1 = abs(i(vp1)/i1f - 1)
let e2 = abs(i(vp2)/i2f - 1)
let e3 = abs(i(vp3)/i3f - 1)
let e4 = abs(v(vcm)/vcmf - 1)
let emax = e1
let k = 0
let n = length(e1)
while k < n
  if e2[k] > emax[k]
    let emax[k] = e2[k]
  end
  if e3[k] > emax[k]
    let emax[k] = e3[k]
  end
  if e4[k] > emax[k]
    let emax[k] = e4[k]
  end
  let k = k + 1
end
* last sample outside the 2% band
let tv = time
let tset = tv[0]
let k = 0
while k < n
  if emax[k] > 0.02
    let tset = tv[k]
  end
  let k = k + 1
end
let startup_us = (tset - trel)*1e6
let ib_lna_ua = i1f*1e6
let ib_buf_ua = i2f*1e6
let ib_box_ua = i3f*1e6
print startup_us ib_lna_ua ib_buf_ua ib_box_ua vcmf
.endc
.end
