# Sirdop: design of the blocks

One section a block: what each one does, why it is built and sized as it is, and what was
simulated to choose it. The cells carry each size's reason beside its device; ports, levels and the
controller's line timing are in doc/interfaces.md; the failures met on the way are in doc/notes.md.
Figures here name the run that gave them ("simulated" without a bench name means a hand-run deck
while designing, not committed).

## LNA (cells/sirdop_lna.spice)

OTA: two stages. First stage is a cascoded current-reuse pair: NMOS and PMOS input pairs share
one 300 uA current, so gm per side is gmn + gmp for one current (300 rather than the
first cut's 200 uA: the pairs' thermal noise was the largest term left once the bias paths were
closed). SKY130's pfet_01v8 needs |Vgs|
~ 0.95 V at this density, so an NMOS and a PMOS pair on one gate at VDD/2 do not fit 1.62 V: the
PMOS gates are AC-coupled (Cc 5 pF) from vg and vref_in and set to vpg = VDD - 0.25 V - |Vgs| by a
replica, through a switch closed with the integrator reset (every sample), and are held on their
coupling capacitors in between: no resistor ties them to the bias, whose noise would reach the pair
(the plan, section 10, "Noise"). The kT/C and injection of that switch are a constant per sample,
which the window's difference removes. In PD the gates go to VDD. The small-signal benches give
pga and pgb their DC level with DC-only servos to vpg. Resistive load between the two
outputs (2 x 4.4 kOhm, A1 ~ 20) whose midpoint drives the common-mode part of the NMOS tail (Mcm;
common-mode feedback: the tail carries the PMOS tail's current, and the output common mode settles
at the tail's Vgs, which the second stage's NMOS devices replicate). A fixed mirror of ib, Mtf,
carries about three quarters of the tail current, so that the common-mode loop's gain is low enough
not to ring (it did at ~160 MHz with the whole tail in Mcm and the 4.4 kOhm loads: doc/notes.md).
The input pairs are 200/0.5 um: 400/1 (for flicker) gave ~0.9 dB of dynamic range but left the LNA
unsettled in the first T/R cycle after a wake at ss_cold. Second stage is a push-pull pair: Mn2 from out1b, and Mp2
through the mirror Mn3/Mp3 from out1a, so both halves of the first stage drive the output. The
output node carries the dominant pole (Cro + Cri load, ~12 pF).
Inverting input is vg: vg up -> out1a down, out1b up -> Mn2 on harder, Mp2 weaker -> vlna down.

The LNA is drawn (layout/sirdop_lna.py, `make layout`): Magic's generators for the devices,
klayout.db for placement and wiring. Both input pairs are interdigitated A B B A with shorted dummy
fingers at each end, the cascodes are unit strips in the same order, Cin and Cri form a 2 x 2
common-centroid square of 5 pF MIM units, every strip has its own guard ring and the ports are
labelled on metal 4. The script reads the sizes and nets from this schematic, so the drawing
follows it; the drawn block is 108000 um2. Its extraction (capacitance) with the parallel fingers
merged (layout/merge_fingers.py) is what every bench simulates: it costs the loop 5-10 deg against
the schematic, mostly the coupling of neighbouring diffusion columns and channels on the first
stage's outputs and the mirror node (doc/notes.md, D-notes).

## DAC (cells/sirdop_dac.spice)

Transfer: Thevenin voltage VDD x code/1024 behind R_th = R_leg/16, code = 64 x (t lines high) + b.
Into a VG held at VDD/2: I = VDD x (code - 512)/(1024 x R_th), +-50 uA full scale at 1.8 V, and
0 at code 512. Rising code sources current into the VG (interfaces.md, sign convention).

Unit resistor Ru: res_high_po W=1 L=218, 71.2 kOhm at tt (simulated: 325 Ohm/sq body + 0.3 kOhm
head), 79.1k ss_cold, 82.1k ss_hot, 62.8k ff_hot; 23 fF of poly-to-substrate per unit. Every
resistor of the DAC is this one unit (separate instances, one mismatch draw each), so the R-2R
ratios and the leg-to-ladder ratio are set by unit counts alone:
  unary leg = 4 Ru in series (285 kOhm) + driver; 16 legs in parallel give R_th = 17.8 kOhm at tt
  (L=218 rather than 220 puts the range at the plan's +-284 mV-equivalent at tt, 199 at ss_hot);
  ladder: R = 1 Ru, 2R = 2 Ru, termination 2R to VSS; ladder output (Thevenin R) + 3 Ru in
  series = the 16th leg, so its full-scale weight is 63/64 of one unary leg.
Mismatch budget (|DNL| <= 0.3 LSB design against the 0.5 LSB row, 30 samples): the kit gives
sigma(R)/R = 2.06 %/sqrt(W x L) for res_high_po, so 0.14 % per unit and 0.07 % per leg. The worst
transitions are the 15 major carries (one unary leg on, ladder 63 -> 0): sigma(DNL) ~
sqrt(64^2 + 63^2) x 0.07 % = 0.062 LSB, and the ladder's 31 -> 32 carry (2R of 0.098 % against
the lower branches) ~0.05 LSB; the largest of ~30 transitions x 30 samples then stays near 3.5
sigma ~ 0.22 LSB (simulated: 0.075 to 0.161 LSB over the 30 mismatch samples of the dac bench at tt,
0.027 LSB without mismatch). A shorter unit (W=0.5, L=110) would double sigma and miss the target.
Settling: each leg is an RC line of 285 kOhm and ~94 fF (4 units): slowest mode RC/pi^2 = 2.7 ns,
0.1 % in ~19 ns after the driver's edge. The ladder's far (LSB) end is slower (7 units in a row),
but carries 1/16 of the step: simulated full-scale step into a held VG settles to 0.1 % in 29 ns
at tt and 40 ns at ss_hot (unary legs alone 22 / 30 ns), inside the 94 ns guard. The lumped
iout node (16 x 12 fF of resistor ends + 50 fF wire + the buffer's ~3.5 pF of input-pair gate and
reset-gate junctions) sits at the buffer's virtual ground, whose impedance is ~1/(2 pi x 27 MHz x
Cfi) = 180 Ohm: R_th x C_iout would be 18 kOhm x 3.8 pF = 68 ns if iout were not held, but with
the VG held it is (180 Ohm || R_th) x C_iout ~ 0.7 ns.

Rail references and drivers: each leg's far end is driven by its own CMOS inverter powered from
the DAC's VDD/VSS, behind a NAND2 with the internal pd complement (leg = t AND NOT pd); the
std-cell line buffers outside see only the NAND2 inputs (~2 fF). The driver's on-resistance is
part of the leg:
  unary driver nfet W=8 (L=0.15), pfet W=48 (L=0.25): 103 / 117 Ohm at tt (simulated 820 and
  5620 Ohm.um), 0.04 % of the leg. Its mismatch (sigma(Vth) ~ 4 mV on ~1 V of overdrive, ~0.4 %
  of R_on) moves a leg by 0.5 Ohm = 2e-6: 1e-4 LSB. The p/n difference (14 Ohm) changes only the
  mid-code offset (8 legs high, 8 low: ~0.02 LSB), since every leg works into the held VG.
  ladder driver nfet W=4, pfet W=24 (L=0.25): 205 / 234 Ohm, 0.15 % of a 2R branch; the ladder's
  Thevenin resistance gains about half of it from its branch drivers, close to the unary driver's
  110 Ohm, so the 16th leg matches a unary leg within ~0.01 % (0.006 LSB at the major carries).
  Every driver pfet has L=0.25: at L=0.15 pfet_01v8 leaks 32 nA/um at ff_hot (1.98 V, 70 C;
  simulated), which gave 14.6 uA in PD across the 600 um of drivers; at L=0.25 it is 3 pA/um.
The ladder's termination has its own always-low driver of the same size (input tied to VDD), so
every 2R branch carries the same on-resistance.

Power-down: pd high forces every NAND2 output high, so every driver pulls its leg and branch to
VSS; the buffer pulls iout to VSS in PD (its choice, documented there), so no resistor carries
current (simulated at ff_hot, 3 us into PD: 0.7 nA). Active current: <= 50 uA through the legs
into the VG at full scale plus the ladder's internal current (<= VDD / 3R ~ 8 uA), within the
70 uA budget.

Junction areas: one finger of width W gives ad = as = 0.29*W um2, pd = ps = 2*(W+0.29) um; nf
fingers share inner diffusions: ad = as = 0.29*W*(nf+1)/(2*nf), pd = ps = (nf+1)*(W/nf+0.29).
Estimated wire loads: 2 fF per driver output, 5 fF per ladder node, 50 fF on the iout net that

## DAC buffer (cells/sirdop_dacbuf.spice)

Function: inverting integrator of the DAC current on Cfi = 33 pF; its output drives Cfo = 12 pF
into the LNA's VG, so a code above 512 (current into iin) makes out fall and pulls charge out of
the LNA's VG: current gain Cfo/Cfi = 12/33 (both from one 3.0 pF MIM unit, 38.6 x 38.6 um:
11 units and 4 units, ratio exact by count).

OTA: two-stage Miller. First stage NMOS pair into a PMOS mirror (NMOS input because pfet_01v8's
|Vth| of 0.75-1.0 V leaves no room for a PMOS pair at VDD/2 = 0.81 V). Second stage push-pull:
Mp6 from x, Mn7 from x through Cb (capacitively coupled, biased from ib through Rb); both halves
drive the output, which carries 240 uA quiescent and sources or sinks several times that on a
step. Miller Cc = 14 pF (83.5 x 83.5 um MIM) with Rz ~0.36 kOhm in series (res_high_po W=2 L=1).
Loop (benches/dacbuf_loop.sp, the whole AFE, window and reset states): PM 94 deg at tt, 91-96 deg
over the crossed corners (doc/corners.md); in the first cut's bench the crossover was 27 MHz at tt; a one-pole loop of that speed lags a ramp by slope/(2 pi fc): 8 mV of VG at full
scale, a constant in the window (a gain error of the code, not a nonlinearity).
Budget at tt (simulated): 530 uA with the 10 uA of ib (tail 280, output stage 240); e_n 6.5 / 6.8 /
7.5 nV/rtHz at 0.5 / 1 / 1.5 MHz (.noise, buffer devices only), the input pair 88 % of it: its
thermal noise sets the floor, and more first-stage current does not fit the 550 uA budget.
Headroom (ss_cold, 1.62 V): pair source 0.16 V, d1 0.62 V, x 0.66 V; output linear 0.36-1.26 V
(Mp6 and Mn7 keep Vds > 2 x Vdsat there). Worst sample: full scale (40 uA at ss_cold) for 7 clocks
into Cfi (36.9 pF at cap-high) = 0.24 V plus the reset's residue; a transient with four full-scale
samples of each sign in a row (ss_cold, real LNA) kept out within 0.584-1.091 V, ramps linear
(1.08-1.10 V/us every sample), VG within 10 mV of vref in every window.
Reset: rst closes the transmission gate across Cfi for the first clock of every sample; Cfi
discharges with ~11 ns at ss_cold; 0.01-0.03 V of the previous sample remain after the guard.
Wake-up: out within 1 mV of its reset level 2.5 us after ib appears (ss_cold), with rst high.
DC path when the reset is open: MOS pseudo-resistor across Cfi (> 1e12 Ohm, noiseless in band);
the VG's DC level is then set by the DAC's R_th, and the benches null the DC current.

Power-down (pd high): ib pulled to VSS, so tail and Mn7 carry nothing; the refresh switches tie g7
and vbt to ib (VSS); x and d1 pulled to VDD (Mp6, Mp3, Mp4 off); iin pulled to VSS, and the reset
gate is closed by pd too (rste = rst OR pd), so out follows iin to VSS. The DAC drives every leg to
VSS in PD: with iin at VSS no resistor carries current. No node floats. Simulated at ff_hot, 3 us
into PD: 23 nA (logic pfets have L=0.25 against leakage, see the control section).

Junction areas: one finger of width W gives ad = as = 0.29*W um2, pd = ps = 2*(W+0.29) um; nf
fingers share inner diffusions: ad = as = 0.29*W*(nf+1)/(2*nf), pd = ps = (nf+1)*(W/nf+0.29).
MIM: c1 (bottom plate) on the driven node. Estimated wire loads (Cw_*): out 0.8 pF (bottom plates of
Cfi and Cfo, ~22000 um2 at ~0.03 fF/um2, plus routing), out_fo 30 fF (route to the LNA), iin
30 fF, 10-20 fF on the internal nodes, 20 fF on each reset gate line.

## Boxcar integrator (cells/sirdop_boxcar.spice)

Transfer (correlated double sampling): res - ref_hold = (Cs/Csh) x Q/Cbox, Q = charge drawn out
of iin over the window; charge flowing out of iin makes res rise.

Transfer (correlated double sampling): res - ref_hold = (Cs/Csh) x Q/Cbox, Q = charge drawn out
of iin over the window; charge flowing out of iin makes res rise.

OTAs. SKY130's pfet_01v8 needs |Vgs| ~ 1.0-1.1 V and nfet_01v8 ~ 0.7 V at these densities
(1.7-1.8 V together at ss_cold), so the planned four-high current-starved inverter does not fit
1.62 V: at ss_cold it carried 5 uA instead of 70 uA, both starving devices in triode
(doc/notes.md). Each OTA here has one input device and one current source from the ib mirror:
  cells: PMOS input, diode-connected by the reset, so the trip point is VDD - |Vgs_p| (0.51 V
         at ss_cold, 0.75 V at tt, 1.01 V at ff_hot): every cell switch sits where an NMOS
         has ~1 V of drive (mid-rail at 1.62 V is dead for nfet_01v8 and pfet_01v8 switches).
         NMOS current source, cascoded (gain gm_p/gds_p ~ 500: integration error ~5%, and the
         cell's swings stay off the shared bias), with its gate held from the window's start to
         the next reset (the other cell's switching kicks the shared vbn; see the device notes).
         An NMOS gate AC-coupled from the input (push-pull) was tried: its gate-drain
         capacitance against the floating gate degenerates the output (gain 92 against 126).
  output amplifier: NMOS input, diode-connected by rst_sh (trip Vgs_n = 0.65-0.72 V: RES's
         reset level, which centres its +-0.5 V at 1.62 V); PMOS from the vbp mirror with its
         gate AC-coupled from the input (Cc 1 pF, set to vbp while rst_sh is high): class AB.

Capacitors: cap_mim_m3_1, ~2.0 fF/um2 (simulated: 10 x 10 um -> 206 fF at tt). The second
terminal is written as the M3 bottom plate; its parasitic to substrate (~2%) is in the Cw_
estimates. Feedback capacitors are drawn short of their nominal by the OTA's gate-drain
overlap, which adds to them: Cbox + Cgd_p = 0.5 pF, Csh + Cgd = 0.1 pF (overlaps from the
simulated gain). Finite gain then leaves ~5% (integration) and ~15% (transfer) below 10 mV/fC.


==================================================================================================
One integrating cell: PMOS-input OTA with cascoded NMOS source, Cbox, int / rst / xfer gates.

Linear swing: inside a window the clutter's current and the DAC's constant current cancel only in
the window's total, so a cell's output swings far from its trip point mid-window and must come back
by the window's end. At the slow corners the chain then reads the pilot echo at 0.69-0.89 of the
linear run's gain in the measured and wake cycles (system deck, ss_hot and ss_cold), against
0.94-1.04 at tt and ff_hot; the suppression figure refers the residue back through that gain. The
swing has not been widened in this cut.

## Comparator (cells/sirdop_comp.spice)

Dynamic: no static current; ~0.6-1.2 uA average at one decision per 250 ns (clock buffer in).

NMOS input pair, 6 um x 0.6 um each: at 0.66-0.72 V common mode it runs near threshold (gm/Id
~ 20), which suits the StrongARM's integration. Offset sigma ~1.7 mV (30 mismatch samples; the
latch, now 3 um x 0.3 um, dominated with 0.15 um devices: 4.0 mV). A 12 um pair halved the offset
but its kickback (gate charge drawn when the tail switches, ~10 fC) did not land alike on RES
(driven) and ref_hold (held): 1.2 mV of offset in the chain at ff_hot. 6 um halves the kick.
Junction areas: one finger of width W gives ad = as = 0.29*W um2, pd = ps = 2*(W+0.29) um.

## Bias and references (cells/sirdop_bias.spice)

Core: beta multiplier. M1 (diode) and M2 (4 x M1, source degenerated by R) carry equal currents
set by the PMOS mirror M3/M4; in weak inversion I = n Vt ln(4) / R ~ 0.05 V / R, so R ~ 5 kOhm
gives ~10 uA; res_high_po's +0.5e-3/K and Vt's +1/T partly cancel over 0-70 C.
Start-up: while the core carries no current, n1 is low, Ms3 is off and Ms2 pulls x high, so Ms1
pulls pg low and current flows; once n1 rises, Ms3 pulls x low and Ms1 is off. Ms2 is long and
weak (W/L 0.42/20, ~0.1 uA) against Ms3 (10/0.5, microamps as soon as n1 nears Vth), so x
falls even at ss_cold; Ms2 is itself off in PD.

## AFE top (top/sirdop_afe.spice)

Not a sign-off cell: the decks include it, and signoff supplies the leaf cells. It holds two
subcircuits. sirdop_afe_open is the whole wiring with each feedback loop's break point brought out
as a pair of ports: vg / vgi (LNA: summing node / the OTA's gates), buf_out / buf_odrv (DAC buffer:
output net / output devices), box_o_a / box_od_a and box_o_b / box_od_b (boxcar cells: output / OTA
drain), res / res_od (output amplifier). sirdop_afe joins every pair, which is the circuit; the loop
benches instantiate sirdop_afe_open and break one pair, so no cell carries a 0 V probe and a drawn
cell's LVS sees only its devices.

Every controller line enters through a sky130_fd_sc_hd__buf_1 (the macro's input buffers, simulated
as transistors; the smallest buffer, since each line drives a few switch gates) and then runs to its
block. Estimated wire loads are 0.1 fF/um of routing: 20 fF on each buffered line and on the
cancellation, DAC and Cro nets (~200 um), 15 fF on RES and ref_hold to the comparator, 30 fF on the
references from the bias (~300 um).

## Loop controller (rtl/sirdop_ctrl.sv)

The controller is the T/R timing master: it issues tx_trig every N_TR clocks and places the gate
GATE_DELAY clocks after it, so the gate repeats on the clock grid (an external trigger synchronised
to clk would jitter by a clock, ~74 LSB of window charge at the clutter's steepest slope). Clock
32 MHz (31.25 ns), one rising edge; rst_n asserts asynchronously and is released through a two-flop
synchroniser. Every output is a bit of one output register whose D input is the decode of the next
state, so an output always shows the state it belongs to, has no combinational path from any input,
and cannot glitch (the lines switch analog reset and sampling switches through buffer cells). The
register's bit order is that of the co-simulation vector (doc/interfaces.md).

Latencies fixed by the synchronisers (the Icarus bench checks them):
- pd_req sampled at edge e: pd follows from edge e+2 (pd_req and acquire are user levels,
  asynchronous to clk, so they pass two flops before they steer anything);
- rst_n released before edge e: pd can fall at edge e+4 at the earliest;
- acquire rising, sampled at edge e: the request is seen at edge e+2 and served at the next cycle
  start; a level held high starts one acquisition only;
- cmp_q is sampled directly, at the edge that ends j = 7: comp_clk rose at the start of j = 7, so the
  comparator has had one clock to resolve (an extra flop would cost the decision a clock);
- tx_trig rises exactly N_WAKE clocks after pd falls, whatever N_TR is.

Blanking (N_WAIT cycles after reset and after every PD release) keeps decisions off a chain whose
bias, VCM and held references are still starting; an acquisition cut by PD restarts from bit 9
after the wake; acquire raised during PD is latched; a cycle cut short stores nothing, and PD taken
on the edge that commits a trial keeps that trial (the commit is computed first). Thermometer:
t[i] = 1 for i < code[9:6]; b = code[5:0]; the DAC's Thevenin voltage is VDD x code/1024.
The threshold lines thr_s and thr_t step ref_hold, the comparator's held reference, between az and
the decision (doc/interfaces.md, "Threshold lines"): a search trial decides against -0.5 LSB, so the
search rounds instead of truncating (the residue was one-sided, mean +0.53 LSB at tt). A cycle's
threshold is fixed as its gate starts, when any earlier tail has committed, and its tail carries it
for window 7's decision; the lines change only at j = 1 and j = 4, so neither edge falls on az's
falling edge, where the late-opening az switch would sample part of it on one polarity only.
Tracking (doc/interfaces.md, "Tracking") follows slow clutter at one LSB per ensemble of N_ENS
cycles and never inside one, so a user's Doppler record of N_ENS cycles from ens_first sees fixed
codes. Each code steps only when its votes agree: a majority (17 of 32) of the decisions at +t say
the residue is above +t, or of those at -t below -t. ngspice transients are noiseless, so holding
must come from the threshold gap, not from a vote dead band: a static residue inside +-t gives 0 of
32 on both sides and holds (the rounding search leaves the residue within +-0.5 LSB, inside +-t,
which the threshold steps keep at >= 0.55 LSB at every corner). The +t and -t cycles
are balanced exactly (one of each per pair of cycles) in an LFSR-drawn order: a fixed alternation
would fold slow-time content at PRF/2 (the echo, 0.5-0.7 LSB) into the votes. A step against the
sample's last step needs two ensembles in a row that call for it, so a residue sitting on a
threshold cannot make a code toggle every ensemble (a limit cycle), while a drift in one direction
is followed at the full rate. The count and votes clear at PD and at an acquisition (a step never
lands from votes of a chain that was cold or of other codes); the last step's direction is kept
through PD, since the codes are. A pd_req in the tail of an ensemble's last cycle is deferred to
that tail's commit (at most 8 clocks): a host that powers down right after each one-ensemble scan
would otherwise drop every step. Cost: 16 vote counters of 6 bits, 24 bits of step memory, a 16-bit
LFSR; Yosys's generic `synth` (read_slang, no cell library) maps the controller to 330 flip-flops
and 2952 cells. Both co-simulation libraries were run in ngspice d_cosim (a throwaway deck: clock,
reset, a square-wave comparator, 120 us): lock at 47.5 us, ens_first every 12 us from 50.2 us with
the N_ENS = 4 library and once (50.2 us) with the N_ENS = 64 library; thr_s rose 90 times (10 search
cycles x 9 decisions).
The Icarus bench (rtl/tb_sirdop_ctrl.sv) checks the rules at N_ENS = 64 (through the co-simulation
wrapper), 4 and 6 (N_WAIT = 0, a tail that crosses the cycle start): drift, static hold, a reversal,
an alternating call that must not toggle, saturation at 0 and 1023, the exact majority (N_ENS/4
votes hold, N_ENS/4 + 1 step), PD in mid-ensemble and in the last cycle's gate, pd_req at each
clock of the last tail, and the threshold order over all pairs.

The logic bench (rtl/tb_sirdop_logic.sv, run by benches/logic.sh; rows logic_bench, logic_checks,
logic_reset) closes the loop around the channel's real-number model (model/sirdop_rnm.sv, nominal
parameters, noise off, the clutter restarting at each tx_trig as the transmit makes it). Three units,
one simulation each: the product (N_ENS = 64, default parameters) runs the reset test, acquire
raised after reset and held high, static clutter through a whole ensemble and clutter drifting
0.95 LSB per ensemble at the largest windows over three ensembles; two rule units (N_ENS = 4, since
only the rule is checked there) run PD in mid-ensemble, pd_req at each clock of the last tail and one
clock before it, a reversal, and N_WAIT = 0 with GATE_DELAY = 8 and a tail across the cycle start.
Every clock is watched for unknown outputs, the tx_trig period, ens_first, frozen codes inside an
ensemble, one-LSB steps between ensembles, the threshold lines at each az and decision, and one +t and
one -t cycle per pair. `bash benches/logic.sh` (about 85 s on one core): checks = 15317,
failures = 0, reset_unknowns = 0; |residue| after the search 0.24-0.37 LSB on all eight windows (the
search rounds); in the third drift ensemble 1.58-1.59 LSB at the drifting windows (t + 1 LSB is the
bound), two steps each over the three ensembles and none against the drift. The planted fault
tests/faults/tracking_reversal_dropped.patch (the reversal rule dropped) gives failures = 4 (the
reversal case steps one ensemble early; signoff's fault run of the patched copy printed
"fail logic_bench: 4 (at most 0) at tt"). Not caught by this bench: a majority off by one (the
model's noiseless residue gives all-or-none votes); the Icarus bench's exact-majority case catches it.

Open (tracking against an echo at PRF/2): the LFSR order makes the +t/-t choice uncorrelated with an
echo that flips sign every cycle, but it does not remove the echo from the votes. A window whose
residue r sits within the echo e of a threshold (|r| + e > t) gets a vote count that is binomial
(32, 1/2) on that side, so it steps with a probability of about 0.43 per ensemble. Seen in the model
(model/tb_rnm.sv with this controller, nominal parameters, +echo=1 +echo_step_deg=180 +restart=1
+cycles=290, N_ENS = 64, its +ctrl_log codes per gate; e = 0.48 LSB at the largest windows, t = 0.68
LSB): codes 852 172 852 172 at lock (samples 0, 2, 4, 6); samples 0 and 4 stepped to 851 at the end
of the first ensemble (gate of cycle 79) and samples 2 and 6 to 173 at the end of the second (cycle
143). With a fixed alternation (a scratch copy of the controller), samples 0 and 4 stepped to 851 at
cycle 79 and back to 852 at cycle 207. Single-LSB moves only, never inside an ensemble;
a wider t (t > 0.5 + e, about 1 LSB) or a higher majority would hold them, at the cost of a wider
residue or a slower step. Not changed here: t is the cells' step and the majority the plan's.

## Controller flow (flow/)

The controller goes through the kit's stock OpenROAD flow (OpenROAD-flow-scripts at `$FLOW_HOME`,
platform sky130hd, sky130_fd_sc_hd) by one script, `flow/run.sh`: the bench `flow` of
`signoff/sirdop.toml`, and `make flow` by hand (files under `build/flow`). It synthesises whatever
`rtl/sirdop_ctrl.sv` holds at run time (Yosys with its built-in slang front end), then floorplan,
placement, clock tree, global and detailed routing, fill and the flow's final report on the
extracted parasitics; one OpenROAD session of its own (`flow/power.tcl`) then reads the routed
block at two more Liberty views for power. `sirdop/flow.py` reads the reports and prints the
figures (tests in `tests/test_flow.py`); a missing report or a line it cannot read stops the bench.

Set-up (`flow/config.mk`):
- CORNERS = slow fast. Slow: ss, 100 C, 1.60 V (the channel's 1.62 V minimum, rounded down to the
  kit's view). Fast: ff, -40 C, 1.95 V. The kit has no faster view: the channel's 1.98 V maximum is
  30 mV above the fast Liberty, so the fast slack is timed at 1.95 V. Setup and hold are repaired at
  both, hold with 0.1 ns to spare. Synthesis maps at the platform's typical view.
- A fixed die of 300 x 300 um with a 280 x 280 um core, placement density 0.60 (the platform's
  default, which the stock gcd example keeps). The controller without tracking is ~9600 um2 of
  cells, with tracking ~22000 um2 (57 % of a 200 x 200 um core, which the first die had: too full
  to leave room for more); under a third of this core. No file names a cell count.
- Port buffers are buf_2: the stock choice was the delay cell clkdlybuf4s15_1 (0.6 ns into the
  line's 22 fF at the slow Liberty), which the footprint-matched sizer cannot replace (notes, F1).
- ABC's period is given in ps (the stock flow would read the SDC's 31.25 as picoseconds).
- Per-corner timing: the flow's own final report gives the worst over both corners; `flow/corners.tcl`
  runs inside that same session (POST_FINAL_REPORT_TCL) and writes the timer's check of the
  constraints (an unconstrained endpoint, a pin without input or output delay or an unclocked
  register fails the bench: the slacks would not cover it), each corner's worst slack of every path
  group, the worst paths in full, and the constraints as the timer then holds them, from which the
  derate is read back.

Constraints (`flow/constraint.sdc`), all in the flow's SDC and carried through every stage:

| constraint | value | why |
|---|---|---|
| clock clk | 31.25 ns (32 MHz) | the master clock |
| derate | early 0.95, late 1.05 on every cell and net delay, clock and data | on-chip variation, 5 % |
| output load | 22 fF on every output | an AFE line buffer's input (buf_1, 2.06-2.16 fF in the kit's ss, tt and ff views) and ~200 um of wire at 0.1 fF/um (the AFE top's estimate) |
| output delay | max 25.0 ns (every line valid at the macro's edge 6.25 ns, 20 % of the period, after the clock edge), min 0 | the AFE has no clock of its own: all lines come from one output register, so a later edge shifts every phase alike (tx_trig too); the one relation that must close within a clock is the comparator loop, and the period is split between the way out (20 %) and the comparator with the logic behind cmp_q (notes, F5) |
| cmp_q input delay | max 12.75 ns, min 0.5 ns | comp_clk out by 6.25 ns + the AFE's buf_1 on comp_clk 0.55 ns + the StrongARM's 5 ns decision + the latch output back through buf_1 0.55 ns + 0.4 ns of wire RC, leaving 18.5 ns for the logic behind cmp_q; earliest: two buffers of 0.15 ns at ff and a 0.2 ns decision (cmp_q only moves after comp_clk rises) |
| rst_n, acquire, pd_req | max delay 10 ns from the pin, no hold check | asynchronous levels into two-flop synchronisers: the first flop may go metastable and the second resolves it over a period (a timed reg-to-reg path); the bound keeps the pin's edge within a third of a period of the first flop, so the documented latencies hold from the pin within a clock. rst_n's assertion through the synchroniser's clear arc is not timed (the timer's default): it needs no clock |
| drivers | buf_4 on clk and the host's levels, buf_1 on cmp_q | the chip's buffers; the AFE's line buffer |

Figures (bench `flow`, `signoff sim signoff/sirdop.toml flow -j 1`, RTL of the loop controller
without tracking; routed, extracted parasitics):

| figure | value | row |
|---|---|---|
| flow.violations | 0 (router: 0 DRC; last antenna check: 0 nets) | flow_violations (at most 0): met |
| flow.slack_slow_ns | 0.340 ns: hold (removal of wake_cnt after rst_sync) 0.34 ns; setup 3.79 ns (lines_q -> lna_rst, the output budget) | flow_slack_slow (at least 0): met |
| flow.slack_fast_ns | 0.150 ns: hold (removal of in_sync after rst_sync) 0.15 ns; setup 5.41 ns; at 1.95 V, 30 mV below the channel's maximum | flow_slack_fast (at least 0): met |
| flow.derate_pct | 5 (read from the constraints the timer held in the final report session) | flow_derate (at least 5): met |
| flow.leakage_ua | 5.64 uA at ff 100 C 1.95 V (flip-flops 3.18 uA, flow.leakage_seq_ua) | register_leakage (stretch, printed) |
| flow.power_mw | 0.482 mW at tt 1.80 V, vectorless | none (printed beside the analog power) |

The run took 11.1 minutes on one core with the machine's load between 2.5 and 8. The block: 176 flip-flops and 689 other cells (90 of them repair buffers, 18
clock buffers), 10277 um2, 13 % of the core. The routed block, from that run's final report
(downscaled):

![routed controller](ctrl_layout.png)

The controller with tracking between ensembles (rtl/sirdop_ctrl.sv of commit 510a803, three more
outputs) went through the same script and settings in a scratch copy of the project: violations 0,
slack_slow_ns 0.380 (hold; setup 3.53 ns), slack_fast_ns 0.180 (hold; setup 5.30 ns), derate_pct 5,
leakage_ua 12.9 (flip-flops 6.0), power_mw 0.99; 330 flip-flops, 24806 um2 of cells, 32 % of the
core. It took 31.2 minutes on one core (detailed routing 23 of them), so the bench's limit is 75
minutes; `FLOW_CORES=N` gives the flow N threads where the machine has them.

The leakage is the controller's whole library leakage at ff, 100 C, 1.95 V (the kit's fast-hot
view; 100 C is 30 C above the channel's range, so the figure is high): it is reported beside the
analog blocks' power-down current (system.pd_current_ua, 0.022 uA at ff_hot in the CI run of the
README) because the controller stays powered in PD to keep the codes. It is some 250 times the
analog PD current and above the 2 uA that the analog blocks are allowed; most of it is in the
flip-flops. The power is vectorless
(the timer's default activity on inputs, the clock at its period), at tt 1.80 V: above the
architecture's 0.3 mW for the controller, almost all of it the clock tree and the flip-flops' clock
pins (notes, F3).

## The system deck (benches/system.sp, sirdop/system.py)

A BVD transducer whose EMF puts 200 mVpk of
1 MHz clutter at VIN, phased so that window 0 of the gate is centred on a VIN zero crossing (the
largest window charge); the AFE (top/sirdop_afe.spice, every block on transistors, line buffers
included) and the controller (rtl/sirdop_ctrl.sv, compiled by `make build` into a Verilator
library for d_cosim; one input vector, outputs in two vectors) through 0.2 ns bridges.
Cold start: supply on with every node discharged, reset pulse, PD until the controller releases it.
T/R cycles of 96 clocks (3 us) start 160 clocks after PD release, on clock edge 174 (5.454 us):

```
  cycle 1      blanked, codes 512, clutter at 1/100: the chain's start (at ss_cold the LNA is
               not settled 5 us after the release), not read
  cycle 2      blanked, clutter at 1/100: the linear run (chain gain x clutter charge)
  cycle 3      blanked, clutter switched off at its gate start (the BVD settles)
  cycle 4      blanked, no clutter: the chain's own level at mid-code; the full clutter is switched
               on at the end of its gate, in its tail (LNA in reset), one microsecond before
               cycle 5's gate
  cycles 5-14  binary search, bit 9 first; locked after cycle 14's tail
  cycles 15-16 measured: suppression from their mean; a pilot echo of 0.5 % of the clutter, with
               its sign flipped every cycle (a toggle on tx_trig, while locked), shows in their
               difference that the chain is alive and linear at the acquired codes
  PD           pd_req high from 53.80 us to 62.375 us (8.6 us; pd from clock edge 1724 to 1998):
               long against the discharge of every held or coupled node, which the post checks
               at the end of PD (pd_hold_mv); its length keeps the wake cycles on the clutter's
               phase (cycle starts a whole number of microseconds apart)
  wake         the first cycle starts 160 clocks after pd falls (edge 2158); five cycles, judged
               up to 20.3 us after the release, give wake_us.
```

sirdop/system.py, the post script, reads system.dat and prints the figures: the residue of each
window is RES - ref_hold just before its decision, as the comparator sees it; the reference is the
clutter charge per window read through the chain in the linear run (100 x (cycle 2 - cycle 4)); the
suppression refers the measured residue back through the chain gain that the pilot shows at the
acquired codes, 20 log10(g rms C / rms r); wake_us ends at the first cycle after the release after
which no judged cycle fails (its own suppression under 40 dB, or its pilot gain outside the live
band); the held nodes at the end of PD must sit within 50 mV of their power-down rail, or a longer
PD could wake from another state and no wake figure is printed.

Simulator settings: KLU, device bypass and a truncation tolerance of 14 beside reltol 1e-4 and a
10 ns maximum step. The deck's time goes into the clocks with line changes (five of a sample's
eight), where the logic edges of the line buffers and the cells' switch drivers hold the step at
20-40 ps for ~2 ns; doc/notes.md (the run-time notes S1 and S2) has the breakdown, the settings'
gains (694 against 1338 s of CPU for the same 82.8 us side by side, tt) and the step check.

## Centred residue (cells/sirdop_boxcar.spice, XCts and XCtt; rtl/sirdop_ctrl.sv)
The binary search kept the largest code whose residue was still positive, so the residue lay in
[0, 1) LSB: at tt its mean was +0.53 LSB and suppression was about 6 dB short of a centred residue
(review R3-13). The comparator's threshold now moves per decision. Two control lines, thr_s and
thr_t, each drive a small MIM capacitor into ref_hold (about 2.07 pF with the hold capacitor, the
comparator's gate and the switches). az samples RES onto ref_hold at j = 2 with each line at its rest
level; at j = 4 a line moves to its decision level and ref_hold follows by dV x Cx / C(ref_hold); the
comparator decides at j = 7; the line returns at j = 1 of the next sample, a clock before the next
az. Lines never move between an az and its decision (review R4-4).

- thr_s (search): high at rest, low at the decision: the threshold is -s, so a trial bit stays while
  the residue is above -s and the code rounds. XCts is 2.44 um square (~13.3 fF): s = 0.503 LSB of
  23.2 mV at tt (model bench's chain run, CI run 3 of README.md).
- thr_t (tracking): +t (low at rest, high at the decision) or -t (the reverse) on the cycles the
  controller's LFSR picks. XCtt is 3.07 um square (~20.2 fF): t = 0.770 LSB at tt and 0.590 at
  ff_hot (CI run 3); at 2.95 um the chain bench read 0.547 LSB at ff_hot (doc/notes.md, T1).

The step in LSB at RES is R_th x Cin / chain gain x Cx / C(ref_hold): VDD cancels, the MIM ratio
holds, and what remains moves with the resistor and the chain gain: the chain bench read the step
in LSB 23 % under tt at ff_hot and 23 % over it at ss_cold (the plan expected -17 % and +31 %). s is
0.5 LSB at tt, so the two ends sit about equally far from the half LSB (0.38 at ff_hot, 0.66 and
0.69 at the slow corners, CI run 3); t stays at or above 0.55 LSB at ff_hot (review R4-1). The chain deck prints both steps in LSB; in CI it runs as the
model bench's block run at every corner (row threshold_track on model.step_track_lsb).

What centring buys, and what one clutter phase shows: with a threshold at -s, a window's residue
lies in [-s, 1 - s) LSB. The system deck's clutter gives two independent window charges, q and -q
on alternate windows; for s = 1/2 their residues cancel in the mean, and for s != 1/2 a pair whose
fractional part falls in a band of width |1 - 2 s| adds 1/2 LSB to the pair's mean. So the deck's
residue_mean_lsb (row residue_centre, +-0.25 LSB) is coarse: 0, +-1/4 or +-1/2 LSB and a little,
by where the phase puts its two charges; at ff_hot one pair falls in the band (+0.247 LSB). The
quantiser's centre itself is the model bench's residue_mean_lsb, the mean over 96 windows at 12
phases under each mismatch sample (row model_residue_centre). With no mismatch it is -0.03, -0.08,
-0.24 and +0.04 LSB at tt, ss_cold, ss_hot and ff_hot (CI run 3): where s is 0.69 LSB (ss_hot)
the search rounds down by about 0.2 LSB; the comparator's offset moves it under mismatch (30
samples at tt, doc/records.md).

## The chain deck (benches/chain.sp, sirdop/chain.py, sirdop/lines.py)
The model needs the chain's gain per window, its offsets and the two threshold steps from
transistors, with the AFE driven by what the controller really emits. `make build` runs the
controller RTL (the product's N_WAIT = 4) in Icarus under a scripted comparator (model/tb_rnm.sv)
that makes it acquire three code sets in turn (benches/chain.codes: 512, 520, 504) and records its
output register every clock; sirdop/lines.py cuts whole cycles out of that recording (start-up with
the four blanked cycles, the last search cycle of the first set, the first two cycles of an ensemble
at 520, one cycle at 504) and writes an ngspice d_source file. The blanked cycles are there for the
chain to settle as it does in the product before its search: read 6.5 us after the release, at
ss_cold the residue at one code still moved by 16 mV (0.7 LSB) from one cycle to the next
(doc/notes.md, T7). Decisions are read from the first cycle after the blanked ones, whose number
the post takes from the recording's controller log (sirdop/chain.py, after_startup). The deck
replays the file through 0.2 ns bridges into the AFE's line buffers, with the transducer connected
and its EMF at rest. Every line level the post reads comes from that file.
For each decision the residue is RES less ref_hold as az left it (before the lines move), and the
step is ref_hold's move from then to the decision. The LSB at RES is the residue's difference
between codes 504 and 520 over 16; the offset at mid-code is their mean. 29.9 us of channel.

## Real-number model (model/sirdop_rnm.sv, model/tb_rnm.sv, sirdop/model.py)
The model is the channel from the transducer's EMF to the comparator's decision, driven by the
controller's own lines; the RTL closes the loop (model/tb_rnm.sv), so the model is not a second
controller. Per window of a boxcar cell (rst_X falling with int_X high, to int_X falling):

- clutter charge qc = kc x (VIN(t_end + tau) - VIN(t_start + tau)), VIN from the Butterworth-Van
  Dyke transducer driven by the EMF and loaded by C0 + Cin (RK4 in 5 ns steps);
- DAC charge qd = D[code], the level table of the dac block run in volts at VIN
  (D = (Cfo/Cfi) x I(code) x W / Cin: its error profile, not a line), with the buffer's ramp from
  buf_rst limited to +-buf_clip;
- residue r = off[k] + G[k] x (qc - (qd - D[512])) + noise, limited to the chain's swing;
- decision q = (r - dref - cmp_off) > 0, dref the threshold lines' step at that decision.

The model bench (command, sirdop/model.py) runs, at its corner and mismatch sample, the dac deck
(1024 levels, Cfi, Cfo, Cin), the chain deck (G[k] = 16 LSB of RES over D[520] - D[504], off[k], the
steps), the comp_offset deck and the noise deck (its sampled per-window noise, DR-3), writes the
parameter file and runs the model twice: noiseless, the system deck's clutter and phase, for
suppression_db (the system deck's definition, referred through G); and with noise and a 1 MHz echo
57 dB under the clutter whose phase steps 360 x 13/64 deg per cycle, for the Doppler SNR of window 0
over the first whole ensemble after lock (sirdop/doppler.py: tone bins against the others, DC and
the tone's neighbours excluded). tau, the chain's delay of the clutter (the LNA's closed-loop lag:
a sine's window charge sees it, the DAC's ramp does not), is the phase of the noise deck's .ac
transfer at 1 MHz (14.3 ns at tt, 18.7 ns at the slow corners, 10.2 ns at ff_hot); kc, the clutter
charge against the DAC's, is 1.044 (the agreement bench's fit at tt; 1.039-1.054 over the corners).
Neither moves the loop's quantisation, which sets the model's suppression.

## Agreement (sirdop/agreement.py)
Suppression set by fractions of an LSB cannot be compared on one gate (review DR-5), so the bench
pools 32 window charges at four clutter phases with a slow envelope (0.4 to 1.0 over each T/R cycle,
so all eight windows differ), noise off. Run 1 on transistors replays the chain sequence and three
cycles of the system deck's clutter at codes a first model acquired (tau from the noise deck's .ac
delay); G, off and the steps come from its chain part, and kc and tau are fitted to the 16 residues
of its last two clutter cycles (windows past the chain's swing left out). The calibrated model then
acquires at the four phases; the controller is recorded acquiring those codes and run 2 replays two
cycles of each (the first settles the transducer after the phase switch) on transistors and, from
the same file, into the model (model/tb_replay.sv) with the same EMF. error_db = |S_transistors -
S_model|, S = 20 log10(rms qc / rms r/G) over the compared cycles.

Both transistor runs start with the product's four blanked cycles after the release, as the chain
deck does, and are read from the first cycle after them: read earlier, the slow corners' chain was
still settling (doc/notes.md, T7). Measured (`signoff sim signoff/sirdop.toml agreement --corner C`,
2026-12-20): 1.83 dB at tt and 0.06 dB at ff_hot (residues within 0.23 and 0.06 LSB rms of the
model's); 8.95 dB at ss_cold and 6.72 dB at ss_hot (0.81 and 0.64 LSB rms). What is left at the slow
corners is not drift: two cycles at one code agree within 2 mV there. It follows the neighbouring
windows' clutter charge, most of all the next window's (integrating while a window is transferred
and decided), and window 7 (transferred in the tail) sits below the model: coupling between
windows that the model does not have (doc/notes.md, T8); it shrinks at tt and is gone at
ff_hot. The row stays pending with this record (signoff/pending).

## Benches

Each bench's header names it; here is what each one holds and why. The loop benches share one
margin method (sirdop/loop.py: every 0 dB crossing of the loop gain, the worst margin, and no figure
unless the gain is above 0 dB with a sane phase at the low end and below 0 dB at the high end).

### LNA loop (benches/lna_loop.sp)

The whole AFE (top/sirdop_afe.spice, sirdop_afe_open) fed by its own bias (sirdop_bias), DAC at
mid-code (512), the transducer (BVD) on vin, the 2 pF ADC load on RES. Lines are static levels
through 1 kOhm (a sky130_fd_sc_hd output) into the AFE's line buffers. Two circuit states:
  reset   the reset part of a cycle (controller table, "outside the gate"): lna_rst = buf_rst = 1,
          cell A connected and reset (int_a = rst_a = 1), cell B idle, rst_sh = 1, az = 0,
          ref_smp = 1 (references track vcm). The LNA's loop closes through its reset switch.
  window  j = 3..7 of a gate sample: LNA and buffer integrating (lna_rst = buf_rst = 0), cell A
          integrating (int_a = 1, rst_a = 0, its source gate held), cell B transferring (xfer_b =
          rst_b = 1), rst_sh = az = 0, references held (ref_smp = 0).
Operating point of the window: the reset state's op gives each integrator's reset level; in the
window, DC-only servos (a VCCS driven through a 1e6 s low-pass: silent and open at every analysed
frequency) hold what has no DC path of its own: the buffer's VG (nulls the DAC's mid-code current),
cell A's input through iin, the held references (to vcm), the boxcar's held source gate, the output
amplifier's input and coupled gate, ref_hold. The LNA keeps its own DC path (2 MOhm across Cri).
Every integrator output's offset from its reset level is printed; one over 50 mV writes no loop gain
(no figure).
Loop break: the LNA's pair vg / vgi (summing node / the OTA's inverting gates), Tian's method: the
probe Vlb between them, one AC run with its voltage, one with a current into vg. The loop gain of
each state goes to loop_reset.txt and loop_window.txt; the post script (python3 -m sirdop.loop)
prints pm_reset, pm_window and pm_deg, the worst of them (one method for every loop bench).
Common mode: the LNA's common-mode loop (load midpoint -> NMOS tail -> pairs -> outputs) has no
port pair of its own, so its figure is a step response in the window state: a 5 uA current step
(1 ns edges) into the load midpoint, cm_step_mv, cm_overshoot_pct and cm_settle_ns (to 2 % of the
step) are printed. The deck names these inner nets: xafe.xlna.cm (the midpoint), and in the boxcar
xafe.xbox.vbn, .vbp, .xa.gn, .xo.xo, .xo.gp (held nodes of the window).

### DAC buffer loop (benches/dacbuf_loop.sp)

Block under test: sirdop_dacbuf, in the whole AFE (top/sirdop_afe.spice, sirdop_afe_open) fed by its
own bias (sirdop_bias): the real DAC at mid-code (512) on its VG, the real LNA's virtual ground on
its Cfo (transducer BVD on vin), the boxcar on the LNA's Cro, the 2 pF ADC load on RES. Lines are
static levels through 1 kOhm (a sky130_fd_sc_hd output) into the AFE's line buffers. Two states:
  reset   the reset part of a cycle: lna_rst = buf_rst = 1, cell A connected and reset, cell B
          idle, rst_sh = 1, az = 0, ref_smp = 1. The buffer's loop closes through its reset gate.
  window  j = 3..7 of a gate sample: LNA and buffer integrating, cell A integrating (its source
          gate held), cell B transferring, rst_sh = az = 0, references held (ref_smp = 0).
Operating point of the window: the reset state's op gives each integrator's reset level; in the
window, DC-only servos (a VCCS driven through a 1e6 s low-pass: silent and open at every analysed
frequency) hold what has no DC path of its own: the buffer's VG (nulls the DAC's mid-code current;
printed as null_buf_na), cell A's input through iin, the held references (to vcm), the boxcar's held
source gate, the output amplifier's input and coupled gate, ref_hold. Every integrator output's
offset from its reset level is printed; one over 50 mV writes no loop gain (no figure).
Loop break: the buffer's pair buf_out / buf_odrv (output net / output devices' drains), Tian's
method: the probe Vstb between them, one AC run with its voltage, one with a current into the
output net. Loop gains go to loop_reset.txt and loop_window.txt; the post script (python3 -m
sirdop.loop) prints pm_reset, pm_window and pm_deg, the worst of them.
Inner nets named here: in the boxcar xafe.xbox.vbn, .vbp, .xa.gn, .xo.xo, .xo.gp (held nodes).

### Boxcar loops (benches/boxcar_loop.sp)

Block under test: sirdop_boxcar, in the whole AFE (top/sirdop_afe.spice, sirdop_afe_open) fed by its
own bias (sirdop_bias): the real LNA's Cro on iin (transducer BVD on vin), the DAC at mid-code and its
buffer on the LNA's virtual ground, the comparator and the 2 pF ADC load on RES. Lines are static
levels through 1 kOhm (a sky130_fd_sc_hd output) into the AFE's line buffers. Four states (doc/
interfaces.md, controller timing), three loops in each (cell A, cell B, output amplifier):
  reset   reset part of a cycle: lna_rst = buf_rst = 1, cell A connected and reset, cell B idle
          (reset), rst_sh = 1, az = 0, ref_smp = 1           loops reset_a, reset_b, reset_amp
  win_a   j = 3..7, A integrating (source gate held), B transferring (xfer_b = rst_b = 1), output
          amplifier integrating (rst_sh = az = 0), LNA and buffer integrating, references held
                                                             loops int_a, xfer_b_cell, xfer_amp_a
  (win_b, the same with A and B swapped, is not run: A and B are one cell, and the full sweep at tt
  gave win_b's three margins equal to win_a's within 0.001 deg; it cost 25 s of the 2-minute budget)
  guard   j = 1, A connected and reset, B holding its window result into m (xfer_b = 1, rst_b = 0),
          amplifier in auto-zero (rst_sh = 1), LNA and buffer integrating
                                                             loops guard_a, hold_b, az_amp
Operating point: the reset state's op gives each integrator's reset level; in the other states
DC-only servos (a VCCS driven through a 1e6 s low-pass: silent and open at every analysed
frequency) hold what has no DC path of its own: the buffer's VG (nulls the DAC's mid-code
current; printed as null_buf_na_STATE), the input of an integrating or holding cell (from its
output's error), a held source gate (to vbn), the amplifier's input and coupled gate when it
integrates, ref_hold (to RES), the held references (to vcm). Each servo acts only in the states
where its node is held. Every integrator output's offset from its reset level is printed; one
over 50 mV writes no loop gain for that state (no figure).
Loop break: each OTA's port pair (o_a / od_a, o_b / od_b, res / od_res), Tian's method: the probe
between them and a current into the OTA's drain, two AC runs per loop. Loop gains go to
loop_NAME.txt; the post script (python3 -m sirdop.loop) prints pm_NAME for the nine loops and
pm_deg, the worst (one method for every loop bench).
Inner nets named here (boxcar only): xafe.xbox.vbn, .vbp, .xa.x, .xa.gn, .xb.x, .xb.gn, .xo.xo,
.xo.gp.

### Bias start-up (benches/bias.sp)

The bias is held in PD (every node at a rail, no current) and released by a sky130_fd_sc_hd buffer
driven with a 0.2 ns edge; its three outputs feed the real LNA, DAC buffer and boxcar (each held in
its reset state, as outside the gate, and powered down with the bias), each through a 0 V probe.
startup_us is the time from the release (pd crossing VDD/2) until every output current and vcm are
within 2% of their settled values (taken 25 us after release), and stay there. It is printed only
when the start-up reached the right state:
  - no current before the release: every output below 0.1 uA (1 % of the unit) from 0.5 us to the
    release, and vcm below 50 mV;
  - the settled currents at their value: each within 5-20 uA (half to twice the plan's 10 uA unit;
    8.8-15.7 uA over the corners with this bias) and vcm within 3 % of VDD/2;
  - settled, not creeping: each current and vcm moves by less than 1 % (half the 2 % band) over
    the last 5 us (vcm still moves 0.6 % there at ss_hot, 0.2 % at tt).
Otherwise the deck prints the failing check and no startup_us.

### DAC levels (benches/dac.sp)

Block under test: sirdop_dac (schematic). Loads: the real sirdop_dacbuf with its reset closed, so
its OTA holds the VG (iin) at vref_buf, the level every code sees at the start of a sample; the
buffer's Cfo lands on the LNA's virtual ground in reset, whose DC view is its reset switch to the
LNA's reference (a DC table: Cfo carries no current, and the LNA's own nodes stay out of the
1024 solutions). Bias currents and references come from sirdop_bias.
Prints: range_mv (the DAC range at the LNA input); writes dac_levels.txt (code, current into the
VG in A) to the run folder, from which the post script (python3 -m sirdop.dnl) prints dnl_max_lsb.

Sources: one supply {vdd}; sirdop_bias for the bias currents and the references (tracking vcm);
every control line through 1 kOhm, the output resistance of a sky130_fd_sc_hd buffer.
