boxcar_loop: phase margin of the boxcar's inverter OTA loops (Tian's method)
* Loops measured, each broken at its OTA's drain by the cell's 0 V test point Vlt (Tian's voltage
* injection through it, current injection at the drain node):
*   window (j = 3..7)   cell A integrating (iin loaded by the real LNA's Cro, LNA closed, its VG
*                       loaded by the buffer's Cfo), cell B reset driving m (its transfer), output
*                       amplifier transferring (Cs, Csh, the 2 pF ADC load and the comparator's
*                       input on RES); and the same with A and B swapped
*   guard (j = 0..1)    cell A connected to iin and reset (absorbs Cro's current), cell B holding
*                       its window result into m, output amplifier in auto-zero
* Operating point: the auto-zeroed state. An op with every OTA reset gives each OTA's trip point;
* in each phase the floating nodes (cell inputs, held source gates, the amplifier's coupled gate,
* ref_hold) keep the charge of that state through 1 GOhm DC paths (1/(2 pi 1G 1p) = 160 Hz, far
* below the 10 kHz start of the sweep), and each OTA's input must sit within 50 mV of its trip
* point or the run fails.
* Environment: bench stand-ins for the other blocks' outputs: 10 uA bias currents (sirdop_bias),
* VDD/2 reference through 1 kOhm (held vref), the DAC buffer's output as VDD/2 through 100 Ohm
* (its closed-loop output impedance) behind Cfo 12 pF, the transducer as its Butterworth-Van Dyke
* model. Control lines are static levels here (altered between phases).
* Prints pm_int_a, pm_int_b, pm_xfer_amp, pm_xfer_cell, pm_guard, pm_hold, pm_az_amp, pm_deg (the
* worst) and the unity-gain frequencies; fails (no pm_deg) on a failed measure or a bad op.

.param vcm={vdd/2}
.param l_int_a=1 l_int_b=0 l_xfer_a=0 l_xfer_b=1 l_az=0 l_rst_sh=1 l_rst_a=1 l_rst_b=1
Vdd VDD 0 {vdd}

* ---- control lines (static) -----------------------------------------------------------------------
Vint_a int_a 0 {l_int_a*vdd}
Vint_b int_b 0 {l_int_b*vdd}
Vxfer_a xfer_a 0 {l_xfer_a*vdd}
Vxfer_b xfer_b 0 {l_xfer_b*vdd}
Vaz az 0 {l_az*vdd}
Vrst_sh rst_sh 0 {l_rst_sh*vdd}
Vrst_a rst_a 0 {l_rst_a*vdd}
Vrst_b rst_b 0 {l_rst_b*vdd}

* ---- bias stand-ins ------------------------------------------------------------------------------
Iibb VDD ibb 10u
Iibl VDD ibl 10u

* ---- boxcar, its loads ----------------------------------------------------------------------------
Xdut iin res ref_hold int_a int_b xfer_a xfer_b az rst_sh rst_a rst_b 0 ibb oa oda ob odb odo VDD 0 sirdop_boxcar
* the three loop-break pairs (each OTA's drain against its output): Tian's voltage probes
Vlta oda oa 0
Vltb odb ob 0
Vlto odo res 0
* system ADC input
Cadc res 0 2p
* comparator, precharging (clk low) while RES settles
Xcmp res ref_hold 0 q qb VDD 0 sirdop_comp

* ---- LNA (real), integrating (rst low) ----------------------------------------------------------
Xlna vin vg vg vref vlna iin 0 0 ibl VDD 0 sirdop_lna
* transducer: C0 200 pF || (500 Ohm, 79.6 uH, 318 pF); 10 MOhm DC path
C0 vin 0 200p
Rm vin bm1 500
Lm bm1 bm2 79.6u
Cm bm2 0 318p
Rvin vin 0 10Meg
* DAC buffer output behind Cfo 12 pF (MIM 77.3 um square)
XCfo vg fo sky130_fd_pr__cap_mim_m3_1 W=77.3 L=77.3
Vfo fos 0 {vcm}
Rfo fos fo 100
* held reference
Vref vrefs 0 {vcm}
Rref vrefs vref 1k
Cref vref 0 2p

* ---- DC paths of the floating nodes (auto-zeroed state) ------------------------------------------
Rdc_xa xdut.xa.x oa 1G
Rdc_ga xdut.xa.gn xdut.vbn 1G
Rdc_xb xdut.xb.x ob 1G
Rdc_gb xdut.xb.gn xdut.vbn 1G
Rdc_xo xdut.xo.xo res 1G
Rdc_go xdut.xo.gp xdut.vbp 1G
Rdc_h ref_hold res 1G

* ---- Tian current injections (voltage injection: the cells' Vlt) -----------------------------------
Iia 0 oda dc 0 ac 0
Iib 0 odb dc 0 ac 0
Iio 0 odo dc 0 ac 0

.control
set num_threads=1
* loop counters and results are shell variables: each op/ac makes a new current plot
set bad = 0

* ---- trip points: every OTA auto-zeroed -----------------------------------------------------------
op
let trip_a = v(xdut.xa.x)
let trip_b = v(xdut.xb.x)
let trip_o = v(xdut.xo.xo)
set trip_a = "$&trip_a"
set trip_b = "$&trip_b"
set trip_o = "$&trip_o"
echo "trip_a_v = $trip_a"
echo "trip_b_v = $trip_b"
echo "trip_o_v = $trip_o"

* ---- phases ----------------------------------------------------------------------------------------
* 1: window, A integrates, B transfers; 2: window, B integrates, A transfers; 3: guard
foreach ph 1 2 3
  if $ph = 1
    alterparam l_int_a=1
    alterparam l_rst_a=0
    alterparam l_xfer_a=0
    alterparam l_int_b=0
    alterparam l_rst_b=1
    alterparam l_xfer_b=1
    alterparam l_rst_sh=0
    alterparam l_az=0
  end
  if $ph = 2
    alterparam l_int_a=0
    alterparam l_rst_a=1
    alterparam l_xfer_a=1
    alterparam l_int_b=1
    alterparam l_rst_b=0
    alterparam l_xfer_b=0
    alterparam l_rst_sh=0
    alterparam l_az=0
  end
  if $ph = 3
    alterparam l_int_a=1
    alterparam l_rst_a=1
    alterparam l_xfer_a=0
    alterparam l_int_b=0
    alterparam l_rst_b=0
    alterparam l_xfer_b=1
    alterparam l_rst_sh=1
    alterparam l_az=0
  end
  reset
  op
  let off_a = v(xdut.xa.x) - $trip_a
  let off_b = v(xdut.xb.x) - $trip_b
  let off_o = v(xdut.xo.xo) - $trip_o
  let off_lna = v(vlna) - v(vref)
  set offa = "$&off_a"
  set offb = "$&off_b"
  set offo = "$&off_o"
  set offl = "$&off_lna"
  echo "op_offset_a_v_ph$ph = $offa"
  echo "op_offset_b_v_ph$ph = $offb"
  echo "op_offset_o_v_ph$ph = $offo"
  echo "lna_offset_v_ph$ph = $offl"
  if abs(off_a) > 0.05
    set bad = 1
  end
  if abs(off_b) > 0.05
    set bad = 1
  end
  if abs(off_o) > 0.05
    set bad = 1
  end
  * three loops in each phase: cell A (a), cell B (b), output amplifier (o)
  foreach lp a b o
    alter @vlt{$lp}[acmag]=1
    ac dec 20 1e4 1e10
    set p1 = $curplot
    alter @vlt{$lp}[acmag]=0
    alter @ii{$lp}[acmag]=1
    ac dec 20 1e4 1e10
    set p2 = $curplot
    alter @ii{$lp}[acmag]=0
    let iv = {$p1}.i(vlt{$lp})
    let vv = {$p1}.v(od{$lp})
    let ii = {$p2}.i(vlt{$lp})
    let vi = {$p2}.v(od{$lp})
    let tl = 1/(1/(2*(iv*vi-vv*ii)+vv+ii)-1)
    let tdb = vdb(tl)
    let tph = 180/pi*cph(tl)
    let t0db = tdb[0]
    let fu = -1
    let phu = -999
    meas ac fu when tdb=0 fall=last
    meas ac phu find tph when tdb=0 fall=last
    if fu < 0
      set bad = 1
    end
    if phu < -990
      set bad = 1
    end
    * phase runs continuously from ~0 at low frequency: margin = 180 + phase at the last crossing
    let pm = 180 + phu
    set pmv = "$&pm"
    set fuv = "$&fu"
    set t0v = "$&t0db"
    set pm_ph{$ph}_{$lp} = "$&pm"
    echo "pm_ph{$ph}_{$lp} = $pmv"
    echo "fu_ph{$ph}_{$lp}_hz = $fuv"
    echo "t0_ph{$ph}_{$lp}_db = $t0v"
  end
end

* ---- results: named by phase and loop -------------------------------------------------------------
let pm_int_a = $pm_ph1_a
let pm_int_b = $pm_ph2_b
let pmv = vector(9)
let pmv[0] = $pm_ph1_a
let pmv[1] = $pm_ph1_b
let pmv[2] = $pm_ph1_o
let pmv[3] = $pm_ph2_a
let pmv[4] = $pm_ph2_b
let pmv[5] = $pm_ph2_o
let pmv[6] = $pm_ph3_a
let pmv[7] = $pm_ph3_b
let pmv[8] = $pm_ph3_o
let pm_xfer_amp = $pm_ph1_o
if $pm_ph2_o < pm_xfer_amp
  let pm_xfer_amp = $pm_ph2_o
end
let pm_xfer_cell = $pm_ph1_b
if $pm_ph2_a < pm_xfer_cell
  let pm_xfer_cell = $pm_ph2_a
end
let pm_guard = $pm_ph3_a
let pm_hold = $pm_ph3_b
let pm_az_amp = $pm_ph3_o
let pm_deg = vecmin(pmv)
if $bad > 0
  echo "ERROR: boxcar_loop: a measure failed or an OTA input is more than 50 mV from its trip point"
  quit 1
end
print pm_int_a pm_int_b pm_xfer_amp pm_xfer_cell pm_guard pm_hold pm_az_amp
print pm_deg
.endc
.end
