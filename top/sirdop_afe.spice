* sirdop_afe: the Sirdop receive channel's analog front end, six leaf cells and the line buffers (SKY130)
* Not a sign-off cell: the decks include it. sirdop_afe_open brings each loop's break point out as a
* port pair; sirdop_afe joins every pair. Ports and lines: doc/interfaces.md; design: doc/design.md,
* "AFE top". Cw_ are estimated wire loads (0.1 fF/um of routing).

.subckt sirdop_afe_open vin res cmp_q t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 lna_rst buf_rst ref_smp int_a int_b xfer_a xfer_b az rst_sh rst_a rst_b comp_clk thr_s thr_t pd
+ vg vgi buf_out buf_odrv box_o_a box_od_a box_o_b box_od_b res_od VDD VSS

* ---- line buffers (A VGND VNB VPB VPWR X) ---------------------------------------------------------
Xbuf_t14 t14 VSS VSS VDD VDD t14_i sky130_fd_sc_hd__buf_1
Xbuf_t13 t13 VSS VSS VDD VDD t13_i sky130_fd_sc_hd__buf_1
Xbuf_t12 t12 VSS VSS VDD VDD t12_i sky130_fd_sc_hd__buf_1
Xbuf_t11 t11 VSS VSS VDD VDD t11_i sky130_fd_sc_hd__buf_1
Xbuf_t10 t10 VSS VSS VDD VDD t10_i sky130_fd_sc_hd__buf_1
Xbuf_t9 t9 VSS VSS VDD VDD t9_i sky130_fd_sc_hd__buf_1
Xbuf_t8 t8 VSS VSS VDD VDD t8_i sky130_fd_sc_hd__buf_1
Xbuf_t7 t7 VSS VSS VDD VDD t7_i sky130_fd_sc_hd__buf_1
Xbuf_t6 t6 VSS VSS VDD VDD t6_i sky130_fd_sc_hd__buf_1
Xbuf_t5 t5 VSS VSS VDD VDD t5_i sky130_fd_sc_hd__buf_1
Xbuf_t4 t4 VSS VSS VDD VDD t4_i sky130_fd_sc_hd__buf_1
Xbuf_t3 t3 VSS VSS VDD VDD t3_i sky130_fd_sc_hd__buf_1
Xbuf_t2 t2 VSS VSS VDD VDD t2_i sky130_fd_sc_hd__buf_1
Xbuf_t1 t1 VSS VSS VDD VDD t1_i sky130_fd_sc_hd__buf_1
Xbuf_t0 t0 VSS VSS VDD VDD t0_i sky130_fd_sc_hd__buf_1
Xbuf_b5 b5 VSS VSS VDD VDD b5_i sky130_fd_sc_hd__buf_1
Xbuf_b4 b4 VSS VSS VDD VDD b4_i sky130_fd_sc_hd__buf_1
Xbuf_b3 b3 VSS VSS VDD VDD b3_i sky130_fd_sc_hd__buf_1
Xbuf_b2 b2 VSS VSS VDD VDD b2_i sky130_fd_sc_hd__buf_1
Xbuf_b1 b1 VSS VSS VDD VDD b1_i sky130_fd_sc_hd__buf_1
Xbuf_b0 b0 VSS VSS VDD VDD b0_i sky130_fd_sc_hd__buf_1
Xbuf_lna_rst lna_rst VSS VSS VDD VDD lna_rst_i sky130_fd_sc_hd__buf_1
Xbuf_buf_rst buf_rst VSS VSS VDD VDD buf_rst_i sky130_fd_sc_hd__buf_1
Xbuf_ref_smp ref_smp VSS VSS VDD VDD ref_smp_i sky130_fd_sc_hd__buf_1
Xbuf_int_a int_a VSS VSS VDD VDD int_a_i sky130_fd_sc_hd__buf_1
Xbuf_int_b int_b VSS VSS VDD VDD int_b_i sky130_fd_sc_hd__buf_1
Xbuf_xfer_a xfer_a VSS VSS VDD VDD xfer_a_i sky130_fd_sc_hd__buf_1
Xbuf_xfer_b xfer_b VSS VSS VDD VDD xfer_b_i sky130_fd_sc_hd__buf_1
Xbuf_az az VSS VSS VDD VDD az_i sky130_fd_sc_hd__buf_1
Xbuf_rst_sh rst_sh VSS VSS VDD VDD rst_sh_i sky130_fd_sc_hd__buf_1
Xbuf_rst_a rst_a VSS VSS VDD VDD rst_a_i sky130_fd_sc_hd__buf_1
Xbuf_rst_b rst_b VSS VSS VDD VDD rst_b_i sky130_fd_sc_hd__buf_1
Xbuf_comp_clk comp_clk VSS VSS VDD VDD comp_clk_i sky130_fd_sc_hd__buf_1
Xbuf_thr_s thr_s VSS VSS VDD VDD thr_s_i sky130_fd_sc_hd__buf_1
Xbuf_thr_t thr_t VSS VSS VDD VDD thr_t_i sky130_fd_sc_hd__buf_1
Xbuf_pd pd VSS VSS VDD VDD pd_i sky130_fd_sc_hd__buf_1
* comparator decision back to the controller
Xbuf_q q_i VSS VSS VDD VDD cmp_q sky130_fd_sc_hd__buf_1

* ---- blocks ----------------------------------------------------------------------------------------
Xbias pd_i vcm ref_smp_i vref_lna vref_buf ib_lna ib_buf ib_box VDD VSS sirdop_bias
Xlna vin vg vgi vref_lna vlna iout lna_rst_i pd_i ib_lna VDD VSS sirdop_lna
Xdac t14_i t13_i t12_i t11_i t10_i t9_i t8_i t7_i t6_i t5_i t4_i t3_i t2_i t1_i t0_i b5_i b4_i b3_i b2_i b1_i b0_i idac pd_i VDD VSS sirdop_dac
Xbuf idac vref_buf vg buf_rst_i pd_i ib_buf buf_out buf_odrv VDD VSS sirdop_dacbuf
Xbox iout res ref_hold int_a_i int_b_i xfer_a_i xfer_b_i az_i rst_sh_i rst_a_i rst_b_i thr_s_i thr_t_i pd_i ib_box box_o_a box_od_a box_o_b box_od_b res_od VDD VSS sirdop_boxcar
Xcmp res ref_hold comp_clk_i q_i qb_i VDD VSS sirdop_comp

* ---- estimated wire loads ----------------------------------------------------------------------------
* cancellation node: buffer's Cfo to the LNA's virtual ground, ~200 um
Cw_vg vg VSS 20f
* DAC output to the buffer's virtual ground, ~200 um
Cw_idac idac VSS 20f
* LNA's Cro to the boxcar's input, ~200 um
Cw_iout iout VSS 20f
* residue and its reference to the comparator, ~150 um each; qb unused, its stub only
Cw_res res VSS 15f
Cw_refh ref_hold VSS 15f
Cw_qb qb_i VSS 2f
* references and bias lines from sirdop_bias, ~300 um
Cw_vrl vref_lna VSS 30f
Cw_vrb vref_buf VSS 30f
* each buffered control line, ~200 um to its block
Cw_t14 t14_i VSS 20f
Cw_t13 t13_i VSS 20f
Cw_t12 t12_i VSS 20f
Cw_t11 t11_i VSS 20f
Cw_t10 t10_i VSS 20f
Cw_t9 t9_i VSS 20f
Cw_t8 t8_i VSS 20f
Cw_t7 t7_i VSS 20f
Cw_t6 t6_i VSS 20f
Cw_t5 t5_i VSS 20f
Cw_t4 t4_i VSS 20f
Cw_t3 t3_i VSS 20f
Cw_t2 t2_i VSS 20f
Cw_t1 t1_i VSS 20f
Cw_t0 t0_i VSS 20f
Cw_b5 b5_i VSS 20f
Cw_b4 b4_i VSS 20f
Cw_b3 b3_i VSS 20f
Cw_b2 b2_i VSS 20f
Cw_b1 b1_i VSS 20f
Cw_b0 b0_i VSS 20f
Cw_lna_rst lna_rst_i VSS 20f
Cw_buf_rst buf_rst_i VSS 20f
Cw_ref_smp ref_smp_i VSS 20f
Cw_int_a int_a_i VSS 20f
Cw_int_b int_b_i VSS 20f
Cw_xfer_a xfer_a_i VSS 20f
Cw_xfer_b xfer_b_i VSS 20f
Cw_az az_i VSS 20f
Cw_rst_sh rst_sh_i VSS 20f
Cw_rst_a rst_a_i VSS 20f
Cw_rst_b rst_b_i VSS 20f
Cw_comp_clk comp_clk_i VSS 20f
Cw_thr_s thr_s_i VSS 20f
Cw_thr_t thr_t_i VSS 20f
Cw_pd pd_i VSS 20f
Cw_q q_i VSS 5f
.ends sirdop_afe_open

* The channel: every loop-break pair joined.
.subckt sirdop_afe vin res cmp_q t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 lna_rst buf_rst ref_smp int_a int_b xfer_a xfer_b az rst_sh rst_a rst_b comp_clk thr_s thr_t pd VDD VSS
Xc vin res cmp_q t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b5 b4 b3 b2 b1 b0 lna_rst buf_rst ref_smp int_a int_b xfer_a xfer_b az rst_sh rst_a rst_b comp_clk thr_s thr_t pd
+ vg vg buf_out buf_out box_o_a box_o_a box_o_b box_o_b res VDD VSS sirdop_afe_open
.ends sirdop_afe
