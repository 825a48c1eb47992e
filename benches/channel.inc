* channel.inc: the Sirdop channel as the whole-channel benches drive it (included by their decks)
* The AFE (top/sirdop_afe.spice) with the controller (rtl/sirdop_ctrl.sv, a Verilator library built by
* `make build`) in d_cosim through 0.2 ns bridges, the system ADC's 2 pF on RES, and the transducer's
* Butterworth-Van Dyke model between the EMF node emf and VIN. The deck supplies rstn, acq and pdr
* (the controller's rst_n, acquire and pd_req, analog levels), the EMF on node emf, and the model
* card ctl of the controller's library (d_cosim).
.include top/sirdop_afe.spice

Vdd VDD 0 {vdd}

* ---- controller and bridges ----------------------------------------------------------------------
* 32 MHz clock, made in the digital domain (an analog clock source put four breakpoints into every
* period and more than doubled the run time); it rises at (k + 1/2) x 31.25 ns
Vosc oscc 0 1
aosc oscc dclk clkosc
.model clkosc d_osc cntl_array=[0 2] freq_array=[32e6 32e6] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-12 fall_delay=1e-12
aadc [cmp_q pdr acq rstn] [dcmp dpdr dacq drstn] a2d
.model a2d adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
actl [dcmp dpdr dacq drstn dclk] [d24 d23 d22 d21 d20 d19 d18 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 d52 d51 d50 d49 d48 d47 d46 d45 d44 d43 d42 d41 d40 d39 d38 d37 d36 d35 d34 d33 d32 d31 d30 d29 d28 d27 d26 d25] null ctl
* the controller's lines to the AFE, tx_trig, locked and ens_first through bridges; code, code_idx
* and code_valid (d35..d48) stay digital: the deck reads each sample's code from the DAC lines
adac [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d49 d50 d51 d52] [t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 lna_rst buf_rst ref_smp int_a int_b xfer_a xfer_b az rst_sh rst_a rst_b comp_clk pd trig lk thr_s thr_t ensf] d2a
.model d2a dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n

* ---- the channel ----------------------------------------------------------------------------------
Xafe vin res cmp_q t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 lna_rst buf_rst ref_smp int_a int_b xfer_a xfer_b az rst_sh rst_a rst_b comp_clk thr_s thr_t pd VDD 0 sirdop_afe
* system ADC's input: 2 pF (kit MIM)
XCadc res 0 sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6

* ---- transducer (bench Butterworth-Van Dyke model of the specification) -------------------------
Rm emf m1 500
Lm m1 m2 79.6u
Cm m2 vin 318p
C0 vin 0 200p
