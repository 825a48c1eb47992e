* Sirdop bias start-up: from the zero-current state after power-down release, with the level checks
* What it holds and why: doc/design.md, "Benches".
*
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
Xbx bin res refh hi lo lo lo lo hi hi hi lo lo pd ib3l boa boa bob bob res VDD 0 sirdop_boxcar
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
let band_entry_us = (tset - trel)*1e6
let ib_lna_ua = i1f*1e6
let ib_buf_ua = i2f*1e6
let ib_box_ua = i3f*1e6
let vcm_v = vcmf
print ib_lna_ua ib_buf_ua ib_box_ua vcm_v band_entry_us
* ---- checks: no current before the release --------------------------------------------------------
meas tran i1px max i(vp1) from=0.5u to=1.99u
meas tran i1pn min i(vp1) from=0.5u to=1.99u
meas tran i2px max i(vp2) from=0.5u to=1.99u
meas tran i2pn min i(vp2) from=0.5u to=1.99u
meas tran i3px max i(vp3) from=0.5u to=1.99u
meas tran i3pn min i(vp3) from=0.5u to=1.99u
meas tran vcmpre max v(vcm) from=0.5u to=1.99u
let ipre = vector(6)
let ipre[0] = abs(i1px)
let ipre[1] = abs(i1pn)
let ipre[2] = abs(i2px)
let ipre[3] = abs(i2pn)
let ipre[4] = abs(i3px)
let ipre[5] = abs(i3pn)
let ipre_na = 1e9*vecmax(ipre)
let vcmpre_mv = 1e3*vcmpre
print ipre_na vcmpre_mv
let ok = 1
if ipre_na > 100
  echo "bias: error: an output carries more than 0.1 uA before the release"
  let ok = 0
end
if vcmpre_mv > 50
  echo "bias: error: vcm above 50 mV before the release"
  let ok = 0
end
* ---- checks: settled levels at their values ------------------------------------------------------
let iset = vector(3)
let iset[0] = i1f
let iset[1] = i2f
let iset[2] = i3f
let k = 0
while k < 3
  if iset[k] < 5e-6
    echo "bias: error: a settled output current is below 5 uA"
    let ok = 0
  end
  if iset[k] > 20e-6
    echo "bias: error: a settled output current is above 20 uA"
    let ok = 0
  end
  let k = k + 1
end
let vcmerr_pct = 100*abs(vcmf/half - 1)
print vcmerr_pct
if vcmerr_pct > 3
  echo "bias: error: settled vcm more than 3 % from VDD/2"
  let ok = 0
end
* ---- checks: settled, not creeping (last 5 us) -------------------------------------------------------
meas tran i1e find i(vp1) at=22u
meas tran i2e find i(vp2) at=22u
meas tran i3e find i(vp3) at=22u
meas tran vcme find v(vcm) at=22u
let drift = vector(4)
let drift[0] = abs(i1f/i1e - 1)
let drift[1] = abs(i2f/i2e - 1)
let drift[2] = abs(i3f/i3e - 1)
let drift[3] = abs(vcmf/vcme - 1)
let drift_pct = 100*vecmax(drift)
print drift_pct
if drift_pct > 1
  echo "bias: error: an output still moves by more than 1 % over the last 5 us"
  let ok = 0
end
if ok > 0
  let startup_us = band_entry_us
  print startup_us
else
  echo "bias: error: the bias did not reach its operating point; no startup_us"
end
.endc
.end
