* system: the whole Sirdop channel on transistors with its controller in co-simulation, at one corner
* Cold start, blanking, linear run, binary search, two measured cycles, PD, wake; the schedule and
* the measurement are in doc/design.md, "The system deck". Post: sirdop/system.py.

.include benches/channel.inc
* the controller with the product's parameters
.model ctl d_cosim simulation="$ROOT/build/rtl/sirdop_ctrl_cosim.so"

.param tclk = 31.25n
* window 0 centre: 37.5 clocks after the first tx_trig, which the lines show at 5.4542 us (clock edge
* 174 at 174.5 x tclk, plus the model's and the bridge's 1 ns)
.param tw0 = '5.4542u + 37.5*tclk'
* transducer: C0 200 pF || (500 Ohm, 79.6 uH, 318 pF) in series with the EMF; VIN also sees Cin 10 pF
* into the LNA's virtual ground. At 1 MHz VIN/EMF = Zc/(500 + Zc), Zc = 1/(j w 210 pF):
* |VIN/EMF| = 0.8347, VIN lags the EMF by 33.43 deg.
* full: the clutter from cycle 5 on as a share of 200 mVpk (0 for a no-clutter acquisition); dphase:
* a clutter phase shift in degrees (90 puts windows 0, 2, 4, 6 on VIN's extremes: no net charge);
* the sign-off run takes the defaults
.param full = 1
.param dphase = 0
.param aemf = '0.2/0.8347'
.param phemf = '33.43*3.14159265358979/180'
.param eps = 0.005

* rst_n: high, a 250 ns reset pulse (the asynchronous reset needs an edge), then high
Vrst rstn 0 pwl(0 {vdd} 50n {vdd} 50.2n 0 300n 0 300.2n {vdd})
Vacq acq 0 0
Vpdr pdr 0 pwl(0 0 53.80u 0 53.8002u {vdd} 62.375u {vdd} 62.3752u 0)

* ---- the EMF: clutter and pilot ------------------------------------------------------------------
* clutter envelope: 1/100 until cycle 3's gate (edge 398), 0 until cycle 5's tx_trig (edge 558, in
* cycle 4's tail, where the LNA is in reset), then 1. Cycle 1 is left to the chain's start: at
* ss_cold the LNA is not yet settled 5 us after the release (doc/notes.md)
Venv env 0 pwl(0 0.01 12.4542u 0.01 12.4592u 0 17.4542u 0 17.4592u {full})
* pilot: sign toggles on every tx_trig; on only while locked
adff dqb d34 null null dq dqb dffm
.model dffm d_dff clk_delay=1e-12
adacp [dq] [sq] d2a
Bemf emf 0 V = {aemf}*(v(env) + {eps}*(v(lk)/{vdd})*(2*v(sq)/{vdd} - 1))*sin(2*pi*1e6*(time - tw0) + phemf + {dphase}*3.14159265358979/180)

.control
set num_threads=1
* KLU solves the matrix; bypass skips the model of a device whose terminals did not move since its
* last evaluation (within the tolerances); trtol 14 (XSPICE would lower it to 1) lets the step grow
* where only the fast logic edges limited it. The charge accuracy comes from reltol 1e-4: the
* figures equal those of the halved step within 1 dB (doc/notes.md, the speed note)
option klu
option bypass=1
option trtol=14
set xtrtol=14
save v(VDD) i(Vdd) v(res) v(xafe.xc.ref_hold) v(xafe.xc.comp_clk_i) v(trig) v(lk) v(pd) v(pdr) v(vin) v(sq)
+ v(xafe.xc.vlna) v(xafe.xc.vref_lna) v(xafe.buf_out) v(xafe.xc.vref_buf)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
+ v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
tran 0.5n 82.8u 0 10n uic
wrdata system.dat v(VDD) i(Vdd) v(res) v(xafe.xc.ref_hold) v(xafe.xc.comp_clk_i) v(trig) v(lk) v(pd) v(pdr) v(vin) v(sq) v(xafe.xc.vlna) v(xafe.xc.vref_lna) v(xafe.buf_out) v(xafe.xc.vref_buf) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
.endc
.end
