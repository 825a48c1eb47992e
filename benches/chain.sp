* chain: the channel's gain, offsets and comparator-threshold steps per window, on transistors
* The AFE (top/sirdop_afe.spice) driven by the controller's own lines, recorded from the RTL and
* replayed (build/lines/chain.lines, made by `make build`: rtl/sirdop_ctrl.sv with its N_WAIT = 4
* under model/tb_rnm.sv's scripted comparator, cut into whole cycles by sirdop/lines.py), its four
* blanked cycles first. Sequence and measurement: doc/design.md, "The chain deck". Post:
* sirdop/chain.py.

.include top/sirdop_afe.spice

Vdd VDD 0 {vdd}

* ---- the controller's lines through 0.2 ns bridges (as in benches/channel.inc) -----------------
alines [dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 db0 db1 db2 db3 db4 db5
+ dlna_rst dbuf_rst dref_smp dint_a dint_b dxfer_a dxfer_b daz drst_sh drst_a drst_b dcomp_clk
+ dthr_s dthr_t dpd dtrig] lines
.model lines d_source input_file="$ROOT/build/lines/chain.lines"
abr [dt0 dt1 dt2 dt3 dt4 dt5 dt6 dt7 dt8 dt9 dt10 dt11 dt12 dt13 dt14 db0 db1 db2 db3 db4 db5
+ dlna_rst dbuf_rst dref_smp dint_a dint_b dxfer_a dxfer_b daz drst_sh drst_a drst_b dcomp_clk
+ dthr_s dthr_t dpd dtrig] [t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5
+ lna_rst buf_rst ref_smp int_a int_b xfer_a xfer_b az rst_sh rst_a rst_b comp_clk thr_s thr_t pd
+ trig] d2a
.model d2a dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* ---- the channel, the system ADC's 2 pF on RES, the comparator output into a logic input -------
Xafe vin res cmp_q t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 lna_rst
+ buf_rst ref_smp int_a int_b xfer_a xfer_b az rst_sh rst_a rst_b comp_clk thr_s thr_t pd VDD 0
+ sirdop_afe
XCadc res 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6
Cq cmp_q 0 5f

* ---- transducer (Butterworth-Van Dyke), EMF at rest: no clutter in this sequence ----------------
Rm emf m1 500
Lm m1 m2 79.6u
Cm m2 vin 318p
C0 vin 0 200p
Vemf emf 0 0

.control
set num_threads=1
option klu
option bypass=1
option trtol=14
set xtrtol=14
save v(res) v(xafe.xc.ref_hold) v(comp_clk) v(az) v(trig)
tran 0.5n 29.9u 0 10n uic
wrdata chain.dat v(res) v(xafe.xc.ref_hold) v(comp_clk) v(az) v(trig)
.endc
.end
