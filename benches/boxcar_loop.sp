* Sirdop boxcar loops: phase margins of cells A and B and the output amplifier in every state
* The whole AFE on its own bias (sirdop_afe_open), each OTA broken at its port pair; post:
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

* ---- the channel, the boxcar's three loops broken at their port pairs -----------------------------
Xafe vin res cmp_q t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 lna_rst
+ buf_rst ref_smp int_a int_b xfer_a xfer_b az rst_sh rst_a rst_b comp_clk 0 0 pd vg vg bo bo oa oda
+ ob odb odo VDD 0 sirdop_afe_open
* Tian's voltage probes (+ at the OTA's drain) and current probes into the drains
Vlta oda oa 0
Vltb odb ob 0
Vlto odo res 0
Iia 0 oda dc 0 ac 0
Iib 0 odb dc 0 ac 0
Iio 0 odo dc 0 ac 0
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
* ref_hold to RES (always on: az is low in every state here)
Esh esh 0 res xafe.ref_hold 1
Rsh esh efh 1
Csh efh 0 1e6
Gsh 0 xafe.ref_hold efh 0 1e-3
* targets: each integrator output's reset level (set from the reset state's op)
Vtbo tbo 0 0
Vtoa toa 0 0
Vtob tob 0 0
Vtres tres 0 0
* buffer's VG: its output above the reset level -> current into the VG (inverting integrator)
Esv esv 0 bo tbo 1
Rsv esv efv 1
Csv efv 0 1e6
Gsv 0 xafe.idac efv 0 0
* cell inputs: output above its reset level -> current into the input (inverting)
Exa exa 0 oa toa 1
Rxa exa efxa 1
Cxa efxa 0 1e6
Gxa 0 xafe.xbox.xa.x efxa 0 0
Exb exb 0 ob tob 1
Rxb exb efxb 1
Cxb efxb 0 1e6
Gxb 0 xafe.xbox.xb.x efxb 0 0
* held source gates to vbn
Ega ega 0 xafe.xbox.vbn xafe.xbox.xa.gn 1
Rga ega efga 1
Cga efga 0 1e6
Gga 0 xafe.xbox.xa.gn efga 0 0
Egb egb 0 xafe.xbox.vbn xafe.xbox.xb.gn 1
Rgb egb efgb 1
Cgb efgb 0 1e6
Ggb 0 xafe.xbox.xb.gn efgb 0 0
* output amplifier integrating: input xo from RES's error, coupled gate gp to vbp
Eso eso 0 res tres 1
Rso eso efo 1
Cso efo 0 1e6
Gso 0 xafe.xbox.xo.xo efo 0 0
Esp esp 0 xafe.xbox.vbp xafe.xbox.xo.gp 1
Rsp esp efp 1
Csp efp 0 1e6
Gsp 0 xafe.xbox.xo.gp efp 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set nbad = 0
let vddv = 0
let lres = 0
let bres = 0
let ares = 0
let obres = 0
let rres = 0
* states 1 reset, 2 win_a, 4 guard; lines and servos set for each, then op, offsets, three loops
foreach st 1 2 4
  if $st = 1
    set names = ( reset_a reset_b reset_amp )
  end
  if $st = 2
    alter vtbo dc = const.bres
    alter vtoa dc = const.ares
    alter vtob dc = const.obres
    alter vtres dc = const.rres
    alter vlrst dc = 0
    alter vbrst dc = 0
    alter vsmp dc = 0
    alter vinta dc = const.vddv
    alter vrsta dc = 0
    alter vxfa dc = 0
    alter vintb dc = 0
    alter vrstb dc = const.vddv
    alter vxfb dc = const.vddv
    alter vrsh dc = 0
    alter gsv gain = 1e-4
    alter gxa gain = 1e-4
    alter gxb gain = 0
    alter gga gain = 1e-3
    alter ggb gain = 0
    alter gso gain = 1e-4
    alter gsp gain = 1e-3
    set names = ( int_a xfer_b_cell xfer_amp_a )
  end
  if $st = 4
    alter vinta dc = const.vddv
    alter vrsta dc = const.vddv
    alter vxfa dc = 0
    alter vintb dc = 0
    alter vrstb dc = 0
    alter vxfb dc = const.vddv
    alter vrsh dc = const.vddv
    alter gxa gain = 0
    alter gxb gain = 1e-4
    alter gga gain = 0
    alter ggb gain = 1e-3
    alter gso gain = 0
    alter gsp gain = 0
    set names = ( guard_a hold_b az_amp )
  end
  op
  if $st = 1
    let const.vddv = v(vdd)
    let const.lres = v(xafe.vlna)
    let const.bres = v(bo)
    let const.ares = v(oa)
    let const.obres = v(ob)
    let const.rres = v(res)
  end
  let off_lna_mv = (v(xafe.vlna) - const.lres)*1000
  let off_buf_mv = (v(bo) - const.bres)*1000
  let off_a_mv = (v(oa) - const.ares)*1000
  let off_b_mv = (v(ob) - const.obres)*1000
  let off_res_mv = (v(res) - const.rres)*1000
  set o1 = "$&off_lna_mv"
  set o2 = "$&off_buf_mv"
  set o3 = "$&off_a_mv"
  set o4 = "$&off_b_mv"
  set o5 = "$&off_res_mv"
  let null_buf_na = v(efv)*1e-4*1e9
  if $st = 1
    let null_buf_na = 0
  end
  set o6 = "$&null_buf_na"
  echo "off_lna_mv_$st = $o1"
  echo "off_buf_mv_$st = $o2"
  echo "off_a_mv_$st = $o3"
  echo "off_b_mv_$st = $o4"
  echo "off_res_mv_$st = $o5"
  echo "null_buf_na_$st = $o6"
  let okst = 1
  if abs(off_lna_mv) > 50
    let okst = 0
  end
  if abs(off_buf_mv) > 50
    let okst = 0
  end
  if abs(off_a_mv) > 50
    let okst = 0
  end
  if abs(off_b_mv) > 50
    let okst = 0
  end
  if abs(off_res_mv) > 50
    let okst = 0
  end
  if okst = 0
    echo "boxcar_loop: error: state $st: an integrator output sits more than 50 mV from its reset level; no loop gain written"
    set nbad = 1
  else
    set lps = ( a b o )
    foreach k 1 2 3
      set lp = $lps[$k]
      set nm = $names[$k]
      alter @vlt{$lp}[acmag] = 1
      ac dec 20 1e4 1e10
      set pv = $curplot
      alter @vlt{$lp}[acmag] = 0
      alter @ii{$lp}[acmag] = 1
      ac dec 20 1e4 1e10
      alter @ii{$lp}[acmag] = 0
      let tl = 1/(1/(2*({$pv}.i(vlt{$lp})*v(od{$lp})-{$pv}.v(od{$lp})*i(vlt{$lp}))+{$pv}.v(od{$lp})+i(vlt{$lp}))-1)
      wrdata loop_{$nm}.txt tl
    end
  end
end
.endc
.end
