* system: the whole Sirdop channel on transistors with its controller in co-simulation, at one corner
* Cold start, blanking, linear run, binary search, two measured cycles, PD, wake; the schedule and
* the measurement are in doc/design.md, "The system deck". Post: sirdop/system.py.

.include top/sirdop_afe.spice

.param tclk = 31.25n
* window 0 centre: 37.5 clocks after the first tx_trig, which the lines show at 5.4542 us (clock edge
* 174 at 174.5 x tclk, plus the model's and the bridge's 1 ns)
.param tw0 = '5.4542u + 37.5*tclk'
* transducer: C0 200 pF || (500 Ohm, 79.6 uH, 318 pF) in series with the EMF; VIN also sees Cin 10 pF
* into the LNA's virtual ground. At 1 MHz VIN/EMF = Zc/(500 + Zc), Zc = 1/(j w 210 pF):
* |VIN/EMF| = 0.8347, VIN lags the EMF by 33.43 deg.
* full: the clutter after cycle 4 as a share of 200 mVpk (0 for a no-clutter acquisition); dphase:
* a clutter phase shift in degrees (90 puts windows 0, 2, 4, 6 on VIN's extremes: no net charge);
* the sign-off run takes the defaults
.param full = 1
.param dphase = 0
.param aemf = '0.2/0.8347'
.param phemf = '(33.43 + dphase)*3.14159265358979/180'
.param eps = 0.005

Vdd VDD 0 {vdd}

* ---- controller and bridges ----------------------------------------------------------------------
* 32 MHz clock, made in the digital domain (an analog clock source put four breakpoints into every
* period and more than doubled the run time); it rises at (k + 1/2) x 31.25 ns
Vosc oscc 0 1
aosc oscc dclk clkosc
.model clkosc d_osc cntl_array=[0 2] freq_array=[32e6 32e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12
* rst_n: high, a 250 ns reset pulse (the asynchronous reset needs an edge), then high
Vrst rstn 0 pwl(0 {vdd} 50n {vdd} 50.2n 0 300n 0 300.2n {vdd})
Vacq acq 0 0
Vpdr pdr 0 pwl(0 0 53.80u 0 53.8002u {vdd} 62.375u {vdd} 62.3752u 0)
aadc [cmp_q pdr acq rstn] [dcmp dpdr dacq drstn] a2d
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
actl [dcmp dpdr dacq drstn dclk] [d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 d49 d48 d47 d46 d45 d44 d43 d42 d41 d40 d39 d38 d37 d36 d35 d34 d33 d32 d31 d30 d29 d28 d27 d26 d25] null ctl
.model ctl d_cosim simulation="$ROOT/build/rtl/sirdop_ctrl_cosim.so"
adac [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42 d43 d44 d45 d46 d47 d48 d49] [t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 lna_rst buf_rst ref_smp int_a int_b xfer_a xfer_b az rst_sh rst_a rst_b comp_clk pd trig code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 cidx0 cidx1 cidx2 cvalid lk] d2a
.model d2a dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* ---- the channel ----------------------------------------------------------------------------------
Xafe vin res cmp_q t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 lna_rst buf_rst ref_smp int_a int_b xfer_a xfer_b az rst_sh rst_a rst_b comp_clk pd VDD 0 sirdop_afe
* system ADC's input: 2 pF (kit MIM)
XCadc res 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6

* ---- transducer (bench Butterworth-Van Dyke model of the specification) -------------------------
* clutter envelope: 1/100 until cycle 2's gate (edge 302), 0 until cycle 4's gate (edge 494), then 1
Venv env 0 pwl(0 0.01 9.4542u 0.01 9.4592u 0 15.4542u 0 15.4592u {full})
* pilot: sign toggles on every tx_trig; on only while locked
adff dqb d34 null null dq dqb dffm
.model dffm d_dff clk_delay=1e-12
adacp [dq] [sq] d2a
Bemf emf 0 V = {aemf}*(v(env) + {eps}*(v(lk)/{vdd})*(2*v(sq)/{vdd} - 1))*sin(2*pi*1e6*(time - tw0) + phemf)
Rm emf m1 500
Lm m1 m2 79.6u
Cm m2 vin 318p
C0 vin 0 200p

.control
set num_threads=1
* XSPICE lowers trtol to 1 for the whole circuit; the default 7 is kept (the charge accuracy comes
* from reltol 1e-4, and the figure is checked against a halved step: doc/notes.md)
set xtrtol=7
save v(VDD) i(Vdd) v(res) v(xafe.xc.ref_hold) v(xafe.xc.comp_clk_i) v(trig) v(lk) v(pd) v(pdr) v(vin) v(sq)
+ v(xafe.xc.vlna) v(xafe.xc.vref_lna) v(xafe.buf_out) v(xafe.xc.vref_buf) v(cvalid)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9)
+ v(cidx0) v(cidx1) v(cidx2)
tran 0.5n 82.8u 0 10n uic
wrdata system.dat v(VDD) i(Vdd) v(res) v(xafe.xc.ref_hold) v(xafe.xc.comp_clk_i) v(trig) v(lk) v(pd) v(pdr) v(vin) v(sq) v(xafe.xc.vlna) v(xafe.xc.vref_lna) v(xafe.buf_out) v(xafe.xc.vref_buf) v(cvalid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(cidx0) v(cidx1) v(cidx2)
.endc
.end
