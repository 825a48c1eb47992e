* Sirdop LNA loop: phase margin in the window and in the reset state, and the common-mode step
* The whole AFE on its own bias (sirdop_afe_open), the loop broken at the LNA's pair vg / vgi; post:
* sirdop/loop.py. What it holds and why: doc/design.md, "Benches".
*
.include top/sirdop_afe.spice
.param lv={vdd}
Vdd VDD 0 {vdd}

* ---- controller lines through 1 kOhm ------------------------------------------------------------
Vhi hi 0 {vdd}
Vlo lo 0 0
* DAC code 512: t7..t0 high, t14..t8 and b5..b0 low; pd and comp_clk low
Rt14 lo t14 1k
Rt13 lo t13 1k
Rt12 lo t12 1k
Rt11 lo t11 1k
Rt10 lo t10 1k
Rt9 lo t9 1k
Rt8 lo t8 1k
Rt7 hi t7 1k
Rt6 hi t6 1k
Rt5 hi t5 1k
Rt4 hi t4 1k
Rt3 hi t3 1k
Rt2 hi t2 1k
Rt1 hi t1 1k
Rt0 hi t0 1k
Rb5 lo b5 1k
Rb4 lo b4 1k
Rb3 lo b3 1k
Rb2 lo b2 1k
Rb1 lo b1 1k
Rb0 lo b0 1k
Rpd lo pd 1k
Rclk lo comp_clk 1k
* lines that change between the states (reset state first)
Vlrst slrst 0 {lv}
Rlrst slrst lna_rst 1k
Vbrst sbrst 0 {lv}
Rbrst sbrst buf_rst 1k
Vsmp ssmp 0 {lv}
Rsmp ssmp ref_smp 1k
Vinta sinta 0 {lv}
Rinta sinta int_a 1k
Vintb sintb 0 0
Rintb sintb int_b 1k
Vxfa sxfa 0 0
Rxfa sxfa xfer_a 1k
Vxfb sxfb 0 0
Rxfb sxfb xfer_b 1k
Vaz saz 0 0
Raz saz az 1k
Vrsh srsh 0 {lv}
Rrsh srsh rst_sh 1k
Vrsta srsta 0 {lv}
Rrsta srsta rst_a 1k
Vrstb srstb 0 {lv}
Rrstb srstb rst_b 1k

* ---- the channel, the LNA's loop broken at vg / vgi -----------------------------------------------
Xafe vin res cmp_q t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 lna_rst
+ buf_rst ref_smp int_a int_b xfer_a xfer_b az rst_sh rst_a rst_b comp_clk 0 0 pd vg vgi bo bo boa boa
+ bob bob res VDD 0 sirdop_afe_open
Vlb vg vgi 0
* Tian's current probe into the summing node
Ip 0 vg dc 0 ac 0
* system ADC input (2 pF MIM)
XCadc res 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
* transducer: C0 200 pF || 500 Ohm + 79.6 uH + 318 pF to a quiet EMF; 10 MOhm DC return
Rm 0 m1 500
Lm m1 m2 79.6u
Cm m2 vin 318p
C0 vin 0 200p
Rvin vin 0 10meg

* ---- DC-only servos (E: error, R-C: 1e6 s low-pass, G: current into the held node) -------------------
* held references to vcm (always on: in the reset state they track vcm through their switches)
Esl esl 0 xafe.vcm xafe.vref_lna 1
Rsl esl efl 1
Csl efl 0 1e6
Gsl 0 xafe.vref_lna efl 0 1e-3
Esb esb 0 xafe.vcm xafe.vref_buf 1
Rsb esb efb 1
Csb efb 0 1e6
Gsb 0 xafe.vref_buf efb 0 1e-3
* the LNA's AC-coupled PMOS gates (no DC path while the LNA integrates): to vpg, the level their
* switches set them to in every reset (always on; in the reset state they sit there already)
Elpa elpa 0 xafe.xlna.vpg xafe.xlna.pga 1
Rlpa elpa eflpa 1
Clpa eflpa 0 1e6
Glpa 0 xafe.xlna.pga eflpa 0 1e-6
Elpb elpb 0 xafe.xlna.vpg xafe.xlna.pgb 1
Rlpb elpb eflpb 1
Clpb eflpb 0 1e6
Glpb 0 xafe.xlna.pgb eflpb 0 1e-6
* targets: each integrator output's reset level (set from the reset state's op)
Vtbo tbo 0 0
Vtoa toa 0 0
Vtres tres 0 0
* buffer's VG: its output above the reset level -> current into the VG (inverting integrator)
Esv esv 0 bo tbo 1
Rsv esv efv 1
Csv efv 0 1e6
Gsv 0 xafe.idac efv 0 0
* boxcar cell A's input through iin: o_a above its reset level -> current into the input
Esa esa 0 boa toa 1
Rsa esa efa 1
Csa efa 0 1e6
Gsa 0 xafe.iout efa 0 0
* cell A's held source gate to vbn (its value while reset)
Esg esg 0 xafe.xbox.vbn xafe.xbox.xa.gn 1
Rsg esg efg 1
Csg efg 0 1e6
Gsg 0 xafe.xbox.xa.gn efg 0 0
* output amplifier: input xo (NMOS gate) from RES's error, coupled gate gp to vbp, ref_hold to RES
Eso eso 0 res tres 1
Rso eso efo 1
Cso efo 0 1e6
Gso 0 xafe.xbox.xo.xo efo 0 0
Esp esp 0 xafe.xbox.vbp xafe.xbox.xo.gp 1
Rsp esp efp 1
Csp efp 0 1e6
Gsp 0 xafe.xbox.xo.gp efp 0 0
Esh esh 0 res xafe.ref_hold 1
Rsh esh efh 1
Csh efh 0 1e6
Gsh 0 xafe.ref_hold efh 0 0

* ---- common-mode step (transient only): 5 uA into the LNA's load midpoint at 20 ns ---------------
Icm 0 xafe.xlna.cm dc 0 pulse(0 5u 20n 1n 1n 1 2)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set bad = 0
* ---- reset state: op (reset levels), loop gain -------------------------------------------------
op
let vddv = v(vdd)
let lres = v(xafe.vlna)
let bres = v(bo)
let ares = v(boa)
let rres = v(res)
set vddv = "$&vddv"
set lres = "$&lres"
set bres = "$&bres"
set ares = "$&ares"
set rres = "$&rres"
echo "lna_loop: reset levels: vlna $lres V, buffer out $bres V, cell A out $ares V, RES $rres V"
let off_lna_reset = abs(v(xafe.vlna) - v(xafe.vref_lna))*1000
let off_buf_reset = abs(v(bo) - v(xafe.vref_buf))*1000
print off_lna_reset off_buf_reset
alter @vlb[acmag] = 1
ac dec 40 1e4 1e9
set pv = $curplot
alter @vlb[acmag] = 0
alter @ip[acmag] = 1
ac dec 40 1e4 1e9

alter @ip[acmag] = 0
let tl = -1/(1-1/(2*({$pv}.i(vlb)*v(vg)-{$pv}.v(vg)*i(vlb))+{$pv}.v(vg)+i(vlb)))

wrdata loop_reset.txt tl
* ---- window state ----------------------------------------------------------------------------------
alter vtbo dc = $bres
alter vtoa dc = $ares
alter vtres dc = $rres
alter gsv gain = 1e-4
alter gsa gain = 1e-4
alter gsg gain = 1e-3
alter gso gain = 1e-4
alter gsp gain = 1e-3
alter gsh gain = 1e-3
alter vlrst dc = 0
alter vbrst dc = 0
alter vsmp dc = 0
alter vrsta dc = 0
alter vxfb dc = $vddv
alter vrsh dc = 0
op
let off_lna_mv = (v(xafe.vlna) - $lres)*1000
let off_buf_mv = (v(bo) - $bres)*1000
let off_cella_mv = (v(boa) - $ares)*1000
let off_res_mv = (v(res) - $rres)*1000
let null_buf_na = v(efv)*1e-4*1e9
let null_cella_na = v(efa)*1e-4*1e9
print off_lna_mv off_buf_mv off_cella_mv off_res_mv null_buf_na null_cella_na
if abs(off_lna_mv) > 50
  set bad = 1
end
if abs(off_buf_mv) > 50
  set bad = 1
end
if abs(off_cella_mv) > 50
  set bad = 1
end
if abs(off_res_mv) > 50
  set bad = 1
end
if $bad > 0
  echo "lna_loop: error: an integrator output sits more than 50 mV from its reset level; no window loop gain written"
else
  alter @vlb[acmag] = 1
  ac dec 40 1e4 1e9
  set pv = $curplot
  alter @vlb[acmag] = 0
  alter @ip[acmag] = 1
  ac dec 40 1e4 1e9
  alter @ip[acmag] = 0
  let tl = -1/(1-1/(2*({$pv}.i(vlb)*v(vg)-{$pv}.v(vg)*i(vlb))+{$pv}.v(vg)+i(vlb)))

  wrdata loop_window.txt tl
  * ---- common-mode step in the window state ------------------------------------------------------
  save v(xafe.xlna.cm)
  tran 0.05n 120n 0 0.05n
  meas tran cmb find v(xafe.xlna.cm) at=19n
  meas tran cmf find v(xafe.xlna.cm) at=120n
  meas tran cmx max v(xafe.xlna.cm) from=20n to=120n
  meas tran cmn min v(xafe.xlna.cm) from=20n to=120n
  let stp = cmf - cmb
  let cm_step_mv = stp*1000
  let ovs = cmx - cmf
  if stp < 0
    let ovs = cmf - cmn
  end
  let cm_overshoot_pct = 100*ovs/abs(stp)
  * last time the midpoint is outside 2 % of the step around its final value
  let vcmw = v(xafe.xlna.cm)
  let tw = time
  let nw = length(tw)
  let tset = 20e-9
  let k = 0
  while k < nw
    if tw[k] > 20e-9
      if abs(vcmw[k] - cmf) > 0.02*abs(stp)
        let tset = tw[k]
      end
    end
    let k = k + 1
  end
  let cm_settle_ns = (tset - 20e-9)*1e9
  print cm_step_mv cm_overshoot_pct cm_settle_ns
end
.endc
.end
