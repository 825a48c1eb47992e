sirdop dacbuf_loop bench: loop gain of the DAC buffer (Tian), DAC at mid-code on its VG, LNA VG on its output
* Block under test: sirdop_dacbuf (schematic). Loads: the real sirdop_dac at code 512 on iin; the
* real sirdop_lna's virtual ground on out_fo (transducer on its input, boxcar input stand-in on its
* Cro); both integrators open, as in a window.
* Loop break: Tian's method at the buffer's probe Vstb (between its output devices, node odrv, and
* its output net out): run 1 drives Vstb, run 2 injects a current into odrv;
*   Tv = -V(odrv)/V(out), Ti = -(i_R - 1)/i_R with i_R = -I(Vstb), T = (Tv Ti - 1)/(Tv + Ti + 2).
* Operating point (design review DR-4): a first op with both resets closed gives the reset levels
* and the DC current into the VG; with the resets open, a bench current at the VG (Inull) is found
* by bisection (bounded count) so the buffer's output sits at its reset level; the LNA's VG likewise
* (Inulll). The offsets are printed (op_offset_mv, lna_offset_mv); either over 50 mV voids the run
* (no pm_deg). The DC path's in-band shunt across Cfi (pseudo-resistor and open reset gate, from
* the devices' small-signal conductance at this point) is printed as dcpath_gohm.
* Prints: pm_deg (worst phase margin over the 0 dB crossings), ugf_mhz (highest crossing),
* crossings, op_offset_mv, lna_offset_mv, dcpath_gohm, idd_ua (the buffer's supply current).

Vdd VDD 0 {vdd}

* ---- references: VDD/2 dividers (2 x 72 kOhm units each side) with 10 pF MIM hold capacitors ------
XRb1 VDD rb1 0 sky130_fd_pr__res_high_po W=1 L=220
XRb2 rb1 vrefb 0 sky130_fd_pr__res_high_po W=1 L=220
XRb3 vrefb rb3 0 sky130_fd_pr__res_high_po W=1 L=220
XRb4 rb3 0 0 sky130_fd_pr__res_high_po W=1 L=220
XCb1 vrefb 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCb2 vrefb 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XRl1 VDD rl1 0 sky130_fd_pr__res_high_po W=1 L=220
XRl2 rl1 vrefl 0 sky130_fd_pr__res_high_po W=1 L=220
XRl3 vrefl rl3 0 sky130_fd_pr__res_high_po W=1 L=220
XRl4 rl3 0 0 sky130_fd_pr__res_high_po W=1 L=220
XCl1 vrefl 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCl2 vrefl 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50

* ---- bias: a 10 uA reference mirrored by PMOS devices into each block's ib ----------------------
Iref bref 0 10u
XMbr bref bref VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbb ibb bref VDDB VDDB sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbl ibl bref VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

Vddb VDDB 0 {vdd}

* ---- control lines (std-cell outputs: 1 kOhm): DAC at code 512 (t0..t7 high), pd low --------------
Vlo lo 0 0
Vhi hi 0 {vdd}
Rpd lo pdl 1k
Vrst rsts 0 {vdd}
Rrst rsts rst 1k
Vlrst lrsts 0 {vdd}
Rlrst lrsts lrst 1k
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

* ---- the DAC, the buffer under test, the LNA ------------------------------------------------------
XD t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 vg pdl VDD 0 sirdop_dac
XB vg vrefb fo rst pdl ibb out odrv VDDB 0 sirdop_dacbuf
* the buffer's loop-break pair (out, odrv): Tian's voltage probe
Vstb out odrv 0
XL vin fo fo vrefl vlna liout lrst pdl ibl VDD 0 sirdop_lna
* transducer (bench BVD model, off chip): C0 200 pF || 500 Ohm + 79.6 uH + 318 pF, DC bias 10 MOhm
C0 vin 0 200p
Rm vin m1 500
Lm m1 m2 79.6u
Cm m2 0 318p
Rvin vin vrefl 10meg
* boxcar input (a virtual ground in reset) seen by the LNA's Cro: 5 kOhm to the LNA's reference
XRbx liout vrefl 0 sky130_fd_pr__res_high_po W=1 L=15

* starting point of each operating point (signoff's HSPICE-compatible mode solves every op from its
* nodesets; without them each op needs gmin stepping)
.nodeset v(vg)={vdd/2} v(out)={vdd/2} v(odrv)={vdd/2} v(xb.x)={vdd-0.87} v(xb.d1)={vdd-0.9}
+ v(xb.ncz)={vdd-0.87} v(xb.cs)={vdd/2-0.64} v(xb.g7)=0.65 v(xb.vbt)=0.65 v(ibb)=0.65
+ v(xb.s3)={vdd-0.08} v(xb.s4)={vdd-0.08} v(xb.prf)={vdd/2} v(fo)={vdd/2} v(vlna)={vdd/2}

* ---- bench currents: DC nulls at the two virtual grounds, Tian's injection into odrv --------------
Inull 0 vg dc 0
Inulll 0 fo dc 0
Ii 0 odrv dc 0 ac 0

.control
set num_threads=1
option abstol=1e-15
let vres = 0
let lres = 0
let iq = 0
let ilo = 0
let ihi = 0
let im = 0
let dlo = 0
let dhi = 0
let dv = 0
let n = 0
let ok = 1
let gpa = 0
let gpb = 0
let grn = 0
let grp = 0
* ---- 1. reset levels, both integrators reset -------------------------------------------------------
op
let const.vres = v(out)
let const.lres = v(vlna)
let const.iq = -i(vddb)
let const.ilo = i(vrst)
destroy all
* ---- 2. resets open; null the buffer's VG current: out rises with too little current ---------------
alter vrst dc = 0
alter vlrst dc = 0
let const.ilo = -200e-9
let const.ihi = 200e-9
alter inull dc = const.ilo
op
let const.dlo = v(out) - const.vres
destroy all
alter inull dc = const.ihi
op
let const.dhi = v(out) - const.vres
destroy all
if const.dlo lt 0
  let const.ok = 0
end
if const.dhi gt 0
  let const.ok = 0
end
let const.n = 0
while const.n lt 30
  let const.im = (const.ilo + const.ihi)/2
  alter inull dc = const.im
  op
  let const.dv = v(out) - const.vres
  destroy all
  if const.dv gt 0
    let const.ilo = const.im
  else
    let const.ihi = const.im
  end
  let const.n = const.n + 1
end
setplot const
let inb = (ilo + ihi)/2
alter inull dc = inb
* ---- 3. the LNA's VG likewise (its output falls with current into its VG) ---------------------------
let const.ilo = -1e-9
let const.ihi = 1e-9
alter inulll dc = const.ilo
op
let const.dlo = v(vlna) - const.lres
destroy all
alter inulll dc = const.ihi
op
let const.dhi = v(vlna) - const.lres
destroy all
if const.dlo lt 0
  let const.ok = 0
end
if const.dhi gt 0
  let const.ok = 0
end
let const.n = 0
while const.n lt 30
  let const.im = (const.ilo + const.ihi)/2
  alter inulll dc = const.im
  op
  let const.dv = v(vlna) - const.lres
  destroy all
  if const.dv gt 0
    let const.ilo = const.im
  else
    let const.ihi = const.im
  end
  let const.n = const.n + 1
end
setplot const
let inl = (ilo + ihi)/2
alter inulll dc = inl
* ---- 4. the operating point ----------------------------------------------------------------------------
op
let const.dv = v(out) - const.vres
let const.dlo = v(vlna) - const.lres
let const.iq = -i(vddb)
let const.gpa = @m.xb.xmpa.msky130_fd_pr__pfet_01v8[gds]
let const.gpb = @m.xb.xmpb.msky130_fd_pr__pfet_01v8[gds]
let const.grn = @m.xb.xmrn.msky130_fd_pr__nfet_01v8[gds]
let const.grp = @m.xb.xmrp.msky130_fd_pr__pfet_01v8[gds]
setplot const
let op_offset_mv = 1e3*dv
let lna_offset_mv = 1e3*dlo
let idd_ua = 1e6*iq
let rpseudo = 1/gpa + 1/gpb
let dcpath_gohm = 1e-9/(1/rpseudo + grn + grp)
echo "dacbuf_loop: null currents $&inb A at the buffer's VG, $&inl A at the LNA's VG; bracketed $&ok"
print op_offset_mv lna_offset_mv idd_ua dcpath_gohm
if abs(op_offset_mv) gt 50
  let ok = 0
  echo "dacbuf_loop: error: the buffer's output is more than 50 mV from its reset level"
end
if abs(lna_offset_mv) gt 50
  let ok = 0
  echo "dacbuf_loop: error: the LNA's output is more than 50 mV from its reset level"
end
if ok eq 0
  echo "dacbuf_loop: error: no valid operating point; no loop figures"
  quit
end
* ---- 5. Tian's two runs ------------------------------------------------------------------------------
alter @vstb[acmag] = 1
ac dec 40 1e4 1e9
let tv = -v(odrv)/v(out)
alter @vstb[acmag] = 0
alter ii acmag = 1
ac dec 40 1e4 1e9
let ir = -i(vstb)
let ti = -(ir - 1)/ir
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
* every 0 dB crossing (sign change of |T| in dB between two points, interpolated in log f), the
* phase margin at each; worst margin and highest crossing are the figures
let fr = real(frequency)
let np = length(tdb)
let pmw = 1000
let fx = 0
let nx = 0
let i = 0
while i lt np - 1
  let a = tdb[i]
  let b = tdb[i+1]
  let cr = 0
  if a ge 0
    if b lt 0
      let cr = 1
    end
  end
  if a lt 0
    if b ge 0
      let cr = 1
    end
  end
  if cr eq 1
    let u = a/(a - b)
    let f0 = fr[i]
    let f1 = fr[i+1]
    let fk = f0*(f1/f0)^u
    let p0 = tph[i]
    let p1 = tph[i+1]
    let pmk = 180 + p0 + u*(p1 - p0)
    echo "dacbuf_loop: crossing at $&fk Hz, phase margin $&pmk deg"
    if pmk lt pmw
      let pmw = pmk
    end
    let fx = fk
    let nx = nx + 1
  end
  let i = i + 1
end
meas ac loopgain_1mhz_db find tdb at=1e6

if nx gt 0
  let pm_deg = pmw
  let ugf_mhz = fx/1e6
  let crossings = nx
  print pm_deg ugf_mhz crossings
else
  echo "dacbuf_loop: error: the loop gain never crosses 0 dB"
end
.endc
.end
