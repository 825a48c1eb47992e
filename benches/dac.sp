* Sirdop DAC levels: the 1024 codes into the DAC buffer's virtual ground, and the range
* Post: sirdop/dnl.py. What it holds and why: doc/design.md, "Benches".

Vdd VDD 0 {vdd}

* ---- bias and references: sirdop_bias (pd low, references tracking vcm as in the reset part) ------
* ib_lna and ib_box are left open (their PMOS outputs rest at VDD): their blocks are not in this
* DC table, and the outputs share only the mirror gate with ib_buf
Xbias pdl vcm smp vrefl vrefb ibl ibb ibx VDD 0 sirdop_bias
Rsmp hi smp 1k

* ---- control lines (std-cell outputs: 1 kOhm) ----------------------------------------------------
* the DC sweep steps Vcode through 0..1023; each line's source decodes its bit of the code
* (thermometer t: high when floor(code/64) > k; binary b: bit j of code mod 64)
Vcode code 0 0
Vlo lo 0 0
Vhi hi 0 {vdd}
Rpd lo pdl 1k
Rrst hi rst 1k
Rlrst hi lrst 1k
Bt14 st14 0 V = {vdd}*u(floor(V(code)/64 + 1/128) - 14.5)
Bt13 st13 0 V = {vdd}*u(floor(V(code)/64 + 1/128) - 13.5)
Bt12 st12 0 V = {vdd}*u(floor(V(code)/64 + 1/128) - 12.5)
Bt11 st11 0 V = {vdd}*u(floor(V(code)/64 + 1/128) - 11.5)
Bt10 st10 0 V = {vdd}*u(floor(V(code)/64 + 1/128) - 10.5)
Bt9 st9 0 V = {vdd}*u(floor(V(code)/64 + 1/128) - 9.5)
Bt8 st8 0 V = {vdd}*u(floor(V(code)/64 + 1/128) - 8.5)
Bt7 st7 0 V = {vdd}*u(floor(V(code)/64 + 1/128) - 7.5)
Bt6 st6 0 V = {vdd}*u(floor(V(code)/64 + 1/128) - 6.5)
Bt5 st5 0 V = {vdd}*u(floor(V(code)/64 + 1/128) - 5.5)
Bt4 st4 0 V = {vdd}*u(floor(V(code)/64 + 1/128) - 4.5)
Bt3 st3 0 V = {vdd}*u(floor(V(code)/64 + 1/128) - 3.5)
Bt2 st2 0 V = {vdd}*u(floor(V(code)/64 + 1/128) - 2.5)
Bt1 st1 0 V = {vdd}*u(floor(V(code)/64 + 1/128) - 1.5)
Bt0 st0 0 V = {vdd}*u(floor(V(code)/64 + 1/128) - 0.5)
Bb5 sb5 0 V = {vdd}*(floor(V(code)/32 + 1/64) - 2*floor(V(code)/64 + 1/128))
Bb4 sb4 0 V = {vdd}*(floor(V(code)/16 + 1/32) - 2*floor(V(code)/32 + 1/64))
Bb3 sb3 0 V = {vdd}*(floor(V(code)/8 + 1/16) - 2*floor(V(code)/16 + 1/32))
Bb2 sb2 0 V = {vdd}*(floor(V(code)/4 + 1/8) - 2*floor(V(code)/8 + 1/16))
Bb1 sb1 0 V = {vdd}*(floor(V(code)/2 + 1/4) - 2*floor(V(code)/4 + 1/8))
Bb0 sb0 0 V = {vdd}*(floor(V(code)/1 + 1/2) - 2*floor(V(code)/2 + 1/4))
Rt14 st14 t14 1k
Rt13 st13 t13 1k
Rt12 st12 t12 1k
Rt11 st11 t11 1k
Rt10 st10 t10 1k
Rt9 st9 t9 1k
Rt8 st8 t8 1k
Rt7 st7 t7 1k
Rt6 st6 t6 1k
Rt5 st5 t5 1k
Rt4 st4 t4 1k
Rt3 st3 t3 1k
Rt2 st2 t2 1k
Rt1 st1 t1 1k
Rt0 st0 t0 1k
Rb5 sb5 b5 1k
Rb4 sb4 b4 1k
Rb3 sb3 b3 1k
Rb2 sb2 b2 1k
Rb1 sb1 b1 1k
Rb0 sb0 b0 1k

* ---- the DAC, an ammeter (0 V, no circuit function), the buffer and the LNA ---------------------
XD t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 idac pdl VDD 0 sirdop_dac
Vmeas idac vg 0
XB vg vrefb fo rst pdl ibb bout bout VDD 0 sirdop_dacbuf
* the LNA's virtual ground in reset (outside the gate), as the DC load of Cfo: its reset switch
* (~1.2 kOhm) to the LNA's held reference. The real LNA and boxcar here made every code's solution
* start with full gmin stepping (doc/notes.md); Cfo carries no DC current, so the table does not
* see what lies beyond it.
XRlvg fo vrefl 0 sky130_fd_pr__res_high_po W=1 L=3.5

* starting point of every code's solution (signoff's HSPICE-compatible mode solves each point of a
* DC sweep from its nodesets; without them each point needs gmin stepping, 20x slower)
.nodeset v(vg)={vdd/2} v(bout)={vdd/2} v(xb.x)={vdd-0.87} v(xb.d1)={vdd-0.9}
+ v(xb.ncz)={vdd-0.87} v(xb.cs)={vdd/2-0.64} v(xb.g7)=0.65 v(xb.vbt)=0.65 v(ibb)=0.65
+ v(xb.s3)={vdd-0.08} v(xb.s4)={vdd-0.08} v(xb.prf)={vdd/2} v(fo)={vdd/2}
* (none on the bias's nodes: with them each code took 19 Newton iterations instead of 16 and the
* sample 44 s instead of 30 s, doc/notes.md; the bias's start-up finds its operating point alone)

* ---- range fixture: the LNA's Cin geometry (two 50 x 50 um MIM squares), measured at 1 MHz -------
Vcin cin 0 dc 0 ac 1
XCin1 cin 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50
XCin2 cin 0 sky130_fd_pr__cap_mim_m3_1 W=50 L=50

.control
set num_threads=1
* a DC level table needs more than the default convergence: 1e-6 of 50 uA is 5e-4 LSB
option reltol=1e-6 abstol=1e-15
* all 1024 codes as one DC sweep of the code
dc vcode 0 1023 1
let lev = i(vmeas)
let vgdev = v(vg) - v(vrefb)
let npts = length(lev)
let vgmax = maximum(abs(vgdev))
echo "dac: $&npts codes solved; VG - vref: worst $&vgmax V"
if npts ne 1024
  echo "dac: error: the sweep stopped before code 1023; no level table written"
  quit
end
* the VG must sit at vref (reset closed, OTA in unity gain) for every code: a railed operating
* point voids the table
if vgmax gt 0.01
  echo "dac: error: the buffer does not hold its VG within 10 mV; no level table written"
  quit
end
wrdata dac_levels.txt lev
let i1023 = lev[1023]
let i512 = lev[512]
let i0 = lev[0]
* capacitances at this corner: Cfi (11 units) and Cfo (4 units) of the built buffer, read from its
* instances; Cin from the fixture's AC current at 1 MHz
let cfi = @c.xb.xcfi1.c1[capacitance] + @c.xb.xcfi2.c1[capacitance] + @c.xb.xcfi3.c1[capacitance] + @c.xb.xcfi4.c1[capacitance] + @c.xb.xcfi5.c1[capacitance] + @c.xb.xcfi6.c1[capacitance] + @c.xb.xcfi7.c1[capacitance] + @c.xb.xcfi8.c1[capacitance] + @c.xb.xcfi9.c1[capacitance] + @c.xb.xcfi10.c1[capacitance] + @c.xb.xcfi11.c1[capacitance]
let cfo = @c.xb.xcfo1.c1[capacitance] + @c.xb.xcfo2.c1[capacitance] + @c.xb.xcfo3.c1[capacitance] + @c.xb.xcfo4.c1[capacitance]
ac lin 1 1e6 1e6
let cinm = mag(i(vcin))/(2*pi*1e6)
let wwin = 156.25e-9
echo "dac: Cfi $&dc1.cfi F, Cfo $&dc1.cfo F, Cin $&cinm F; I(1023) $&dc1.i1023 A, I(512) $&dc1.i512 A, I(0) $&dc1.i0 A"
* range in mV-equivalent at the LNA input: (Cfo/Cfi) x (I(1023) - I(512)) x W / Cin
let range_mv = 1e3*(dc1.cfo/dc1.cfi)*(dc1.i1023 - dc1.i512)*wwin/cinm
if dc1.cfi gt 1e-12
  if cinm gt 1e-12
    print range_mv
  end
end
.endc
.end
