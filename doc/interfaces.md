# Sirdop: block interfaces, conventions and controller timing

This page fixes what the blocks and the controller agree on. Where it refines the architecture plan
("Sirdop: architecture and budgets", sections 2 to 4), the reason is given.

## Supplies and levels
- One supply VDD (1.62 to 1.98 V), VSS = 0. Every cell has VDD VSS as its last two ports.
- Every control line is a logic level from VDD-powered sky130_fd_sc_hd buffer cells; high = asserted.
- `pd` high = powered down. In PD a block draws no static current and drives every internal bias
  and reference node to a rail; nothing floats.
- Bias: each block's `ib` port receives a 10 uA reference current SOURCED by sirdop_bias (flowing into
  the block). The block sinks it into its own NMOS diode and mirrors it. In PD the bias sources
  nothing and the block pulls its `ib` node and every mirror gate to a rail.
- vref_lna and vref_buf are VDD/2 from the bias's VCM divider, sampled onto hold capacitors while
  `ref_smp` is high and held otherwise (driven to VSS in PD).

## Sign convention of the chain
- Rising VIN pushes current into the LNA's virtual ground VG; the LNA (inverting integrator, gain
  Cin/Cri = 1) then falls; the boxcar sees charge flowing out of its input; RES rises above ref_hold.
  So RES - ref_hold = +G x (window change of VIN), G ~ 50 V/V in the plan;
  the system bench's linear run read 43 V/V at tt, 41 at ff_hot and 49 at ss_hot (schematic, a full
  signoff run before the final reference-switch change).
- DAC code above 512 sources current into the buffer's VG; the buffer (inverting integrator) falls and
  pulls charge out of the LNA's VG through Cfo: it cancels a rising VIN. The residue of sample k is
  (VIN change over window k) - k_dac x (code_k - 512) in mV-equivalent, k_dac = 0.55 mV/LSB at tt
  (dac bench, tt, schematic: range 285 mV-equivalent for 512 LSB).
- The comparator's q is 1 when inp (RES) > inn (ref_hold), i.e. when the residue is positive: the
  trial bit stays. DAC Thevenin voltage is VDD x code/1024 (code = 64 x (number of t lines high) +
  binary value of b); code 512 gives VDD/2, so zero current into a VG at VDD/2.

## Cell ports (subcircuit order)
| cell | ports |
|---|---|
| sirdop_lna | vin vg vgi vref_in vlna iout rst pd ib VDD VSS |
| sirdop_dac | t14 t13 ... t0 b5 b4 ... b0 iout pd VDD VSS |
| sirdop_dacbuf | iin vref_in out_fo rst pd ib out odrv VDD VSS |
| sirdop_boxcar | iin res ref_hold int_a int_b xfer_a xfer_b az rst_sh rst_a rst_b thr_s thr_t pd ib o_a od_a o_b od_b od_res VDD VSS |
| sirdop_comp | inp inn clk q qb VDD VSS |
| sirdop_bias | pd vcm ref_smp vref_lna vref_buf ib_lna ib_buf ib_box VDD VSS |

Loop-break pairs. Each feedback loop's break point is a pair of ports that the AFE top joins
(sirdop_afe); the loop benches instantiate sirdop_afe_open, where the pairs are ports, and break one:
sirdop_lna vg / vgi (summing node / the OTA's inverting gates), sirdop_dacbuf out / odrv (output net /
output devices' drains), sirdop_boxcar o_a / od_a and o_b / od_b (each cell's output node / its OTA's
drain) and res / od_res (the output amplifier's output / its drain). No cell holds a 0 V probe, so a
drawn cell's LVS sees only its devices.

sirdop_boxcar's thr_s and thr_t drive the threshold-shift capacitors into ref_hold (13.3 and 20.2 fF);
sirdop_afe and sirdop_afe_open take them after comp_clk (`... comp_clk thr_s thr_t pd ...`), each
through a sky130_fd_sc_hd__buf_1 like the other lines.

sirdop_boxcar adds rst_a and rst_b to the plan's ports: the cells are reset (auto-zeroed) both in the
guard and after the transfer (correlated double sampling, below), which no other line can express.

Boxcar lines (cell X = A or B):
- int_x: cell X's input is connected to iin.
- rst_x: cell X's inverter OTA is shorted input to output (auto-zero at its trip point); Cbox is
  discharged.
- xfer_x: cell X's output is connected to the output amplifier's input capacitor.
- rst_sh: the output amplifier's Csh is shorted (auto-zero).
- az: ref_hold tracks RES (sampled onto its hold capacitor); held while low.
A window is int_x = 1 with rst_x = 0. The transfer reads the cell's output at the end of its window
(held, rst_x = 0) while the output amplifier auto-zeroes, then resets the cell: the output moves by
exactly the integrated charge / Cbox, whatever the inverters' trip points (correlated double
sampling), and RES - ref_hold = 5 x that step (Cs 0.5 pF / Csh 0.1 pF).

## Controller timing
Clock 32 MHz (31.25 ns). A T/R cycle has N_TR clocks (96 in benches). Clock c = 0 of a cycle issues
`tx_trig` (one clock high). GATE_DELAY (G) clocks after it the reset part starts (32 clocks), then
the gate: 8 samples of 8 clocks. N_TR >= G + 96. Sample k occupies gate clocks 8k..8k+7; j = 0..7 is
the clock inside the sample. GUARD (2 to 4, default 3) clocks of guard, then 8 - GUARD of window.
Cell X is A for even k, B for odd k. The transfer of window k runs in the 8 clocks of sample k+1; the
transfer of window 7 runs in the 8 clocks after the gate ("tail"), which with N_TR = 96 and G = 0 are
clocks 0..7 of the next cycle's reset part.

Per sample k (cell X integrates, cell Y transfers window k-1 or idles):
| line | j=0 | j=1 | j=2 | j=3..7 |
|---|---|---|---|---|
| DAC t/b | code of sample k | same | same | same |
| lna_rst, buf_rst | 1 | 0 | 0 | 0 |
| int_X | 1 | 1 | 1 | 1 |
| rst_X | 1 | 1 | 1 (while j < GUARD) | 0 (window) |
| int_Y | 0 | 0 | 0 | 0 |
| xfer_Y (if transferring) | 1 | 1 | 1 | 1 |
| rst_Y (if transferring) | 0 | 0 | 0 | 1 |
| rst_sh | 1 | 1 | 0 | 0 |
| az | 0 | 0 | 1 | 0 |
| comp_clk | 0 | 0 | 0 | 1 at j=7 only |
| thr_s, thr_t | D of sample k-1 | A | A | D (j=4..7) |
The decision for window k-1 is cmp_q sampled at the clock edge that ends j = 7. An idle cell Y has
int_Y = 0, xfer_Y = 0, rst_Y = 1. Outside the gate and tail: lna_rst = buf_rst = 1, cell A connected
and reset (int_a = rst_a = 1), cell B idle, rst_sh = 1, az = 0, comp_clk = 0; the DAC lines carry
sample 0's code. ref_smp is high from clock G+4 to G+27 of the reset part (low 4 clocks before the
gate). In the tail, cell B transfers as above while cell A is connected and reset.

Threshold lines. thr_s and thr_t drive small MIM steps into ref_hold, the comparator's held
reference (cmp_q = 1 when RES > ref_hold, i.e. residue positive). ref_hold takes RES at az (j = 2)
and then moves by +s_x x (D - A) for line x, where A is the line's rest level (held from j = 1 to
j = 3, over az) and D its decision level (from j = 4 to j = 0 of the next sample; the decision at
j = 7 sees it). The lines change only at j = 1 and j = 4, in the tail likewise (by its clock
0..7), never elsewhere inside gate and tail: each level is settled a clock before az falls and
before comp_clk. Every sample of a cycle and its tail use the cycle's threshold, fixed as its gate
starts:
| cycle | thr_s A, D | thr_t A, D | ref_hold shift at the decision |
|---|---|---|---|
| search trial (searching, not blanked) | 1, 0 | 0, 0 | -s_s (~0.5 LSB): the trial bit stays while the residue is above -0.5 LSB |
| tracking at +t | 0, 0 | 0, 1 | +t (~0.7 LSB) |
| tracking at -t | 0, 0 | 1, 0 | -t |
| any other (blanked, frozen) | 0, 0 | 0, 0 | none |
j = 0 of sample 0 keeps the level the lines had before the gate; outside gate and tail the lines
keep their last level (no az is open there); in PD and during the wake both are 0. A cycle cut by
PD takes its lines to 0 at once, and stores nothing.

The LNA and buffer integrators are reset at j = 0 of every sample (not only in the reset part): each
sample's excursion is then bounded by its own charge over 7 clocks, whatever the other samples hold
(a search trial can put four like codes in a row, which a running sum over the gate would clip).

PD and reset: `pd` = 1 while rst_n is low or pd_req is high; then DAC lines are 0, lna_rst = buf_rst =
1, int_a = rst_a = rst_b = rst_sh = 1, everything else 0. After rst_n rises, or pd_req falls, the
controller waits N_WAKE clocks (default 160 = 5 us, for bias and VCM) with pd = 0 and the reset-part
lines (ref_smp = 1), then starts a T/R cycle at once (c = 0), whatever N_TR is. The first N_WAIT
cycles (default 4) after that start are blanked: no decision is stored and no vote counted.
A cycle cut short by PD stores nothing: a cycle's eight decisions are committed together at the end
of its tail.

Search: after reset, and on `acquire` (latched while in PD), the first cycle after blanking runs the
trial of bit 9 for all 8 samples (code 512), and each committed cycle decides one bit (1 keeps it),
bit 9 first, 10 cycles in all; then the codes are frozen and `locked` = 1. An acquisition cut by PD
restarts from bit 9 after wake. After reset the codes are 512.

Tracking: after lock the codes stay frozen through each ensemble of N_ENS T/R cycles (parameter,
default 64, even, >= 4). Tracking cycles are the cycles that start while locked and not blanked. An
ensemble's first cycle is the first tracking cycle after blanking ends (the first cycle after wake
when N_WAIT = 0), or the first cycle that starts after the search's last commit (with N_TR = G + 96
that commit lands in the reset part of the cycle after trial 9, so the ensemble starts one cycle
later), or the cycle after an ensemble's last; `ens_first` is high with that cycle's tx_trig only
(a user records N_ENS cycles from a tx_trig with ens_first high). Each pair of cycles of an ensemble
(0-1, 2-3, ...) has one cycle at +t and one at -t, in an order drawn from a 16-bit LFSR
(x^16 + x^14 + x^13 + x^11 + 1), so each ensemble has exactly N_ENS/2 of each and no fixed
alternation at PRF/2. Votes per sample i: up_i counts the +t cycles whose decision for window i was
1 (residue above +t), dn_i the -t cycles whose decision was 0 (residue below -t); only committed
cycles count (tails commit as in the search). At the commit of the ensemble's last cycle (end of its
tail, before the next gate) code_i steps +1 if up_i >= N_ENS/4 + 1 (17 of 32 at N_ENS = 64), -1 if
dn_i >= N_ENS/4 + 1, and holds if neither or both; a step against sample i's last step (since the
acquisition) holds the first time and is taken when the next ensemble calls for it again; codes
saturate at 0 and 1023. Then the votes clear. The ensemble count and votes (and a held reversal)
clear at PD and when an acquisition starts; the last step's direction is kept through PD and clears
at an acquisition. A pd_req met in the tail of an ensemble's last cycle waits for that tail's commit
(pd then rises G + 104 clocks after that cycle's tx_trig, at most 8 clocks late; a pd_req released
meanwhile is not lost: pd rises at the commit for at least one clock); elsewhere PD acts as before. Codes never change inside an ensemble.

Ports of sirdop_ctrl: clk rst_n acquire pd_req cmp_q -> tx_trig t[14:0] b[5:0] lna_rst buf_rst ref_smp
int_a int_b xfer_a xfer_b az rst_sh rst_a rst_b comp_clk pd code[9:0] code_idx[2:0] code_valid locked
thr_s thr_t ens_first. Parameters: N_TR (96), GATE_DELAY (0), GUARD (3), N_WAIT (4), N_WAKE (160),
N_ENS (64: T/R cycles per Doppler ensemble, even, >= 4).
code/code_idx/code_valid: code_valid is high for one clock at j = 0 of each gate sample, with that
sample's code and index.

Details the controller fixes where the table is silent (checked by rtl/tb_sirdop_ctrl.sv):
- In the tail, lna_rst = buf_rst = 1, the DAC carries sample 0's code and code_valid = 0.
- In sample 0, rst_sh, az and comp_clk follow the table although nothing is transferred; that
  comparator decision is ignored.
- pd follows pd_req two clocks after the edge that samples it (pd_req and acquire pass two flops),
  except in the tail of an ensemble's last cycle (Tracking: deferred to the commit); pd falls at the
  earliest four clocks after rst_n is released; the first tx_trig comes exactly N_WAKE clocks after
  pd falls. acquire acts on its rising edge. locked reads 0 in PD and shows the kept state again
  from wake; code and code_idx are 0 except while code_valid is high.

Co-simulation vectors (rtl/sirdop_ctrl_cosim.sv, for ngspice d_cosim through Verilator):
din[4:0] = {cmp_q, pd_req, acquire, rst_n, clk};
dout[52:0]: [14:0] t, [20:15] b, 21 lna_rst, 22 buf_rst, 23 ref_smp, 24 int_a, 25 int_b, 26 xfer_a,
27 xfer_b, 28 az, 29 rst_sh, 30 rst_a, 31 rst_b, 32 comp_clk, 33 pd, 34 tx_trig, [44:35] code,
[47:45] code_idx, 48 code_valid, 49 locked, 50 thr_s, 51 thr_t, 52 ens_first; the wrapper's ports
are dlo = dout[24:0] (25 bits) and dhi = dout[52:25] (28 bits) (ngspice's Verilator shim mishandles
ports wider than 32 bits). In the netlist the bits of each vector are listed most significant
first: [dout24 .. dout0 dout52 .. dout25]. The wrapper's parameter N_ENS goes to the controller;
`make cosim` builds build/rtl/sirdop_ctrl_cosim.so (N_ENS = 64) and
build/rtl/sirdop_ctrl_cosim_ens4.so (N_ENS = 4, for short tracking decks).
