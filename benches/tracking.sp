* tracking: a static clutter keeps every code through several ensembles, on transistors
* The whole channel as in the system deck (benches/channel.inc), its controller built with N_ENS = 4
* (build/rtl/sirdop_ctrl_cosim_ens4.so: the product's 64 is shortened in this deck only, as the T/R
* cycle is): cold start, the blanked cycles, the search, then three ensembles of four cycles under
* the system deck's clutter, static, and the first cycle after them. Post: sirdop/tracking.py. A
* record (records/records.toml, `make records-tracking`), not a CI bench: 90 us of channel.
.include benches/channel.inc
.model ctl d_cosim simulation="$ROOT/build/rtl/sirdop_ctrl_cosim_ens4.so"

.param tclk = 31.25n
* window 0 centre of the first cycle, as in the system deck; the EMF for 200 mVpk at VIN
.param tw0 = '5.4542u + 37.5*tclk'
.param aemf = '0.2/0.8347'
.param phemf = '33.43*3.14159265358979/180'

Vrst rstn 0 pwl(0 {vdd} 50n {vdd} 50.2n 0 300n 0 300.2n {vdd})
Vacq acq 0 0
Vpdr pdr 0 0
Bemf emf 0 V = {aemf}*sin(2*pi*1e6*(time - tw0) + phemf)

.control
set num_threads=1
* the system deck's simulator settings (doc/notes.md, the speed note)
option klu
option bypass=1
option trtol=14
set xtrtol=14
save v(VDD) v(res) v(xafe.xc.ref_hold) v(xafe.xc.comp_clk_i) v(trig) v(lk) v(ensf)
+ v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
+ v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
tran 0.5n 90.0u 0 10n uic
wrdata tracking.dat v(VDD) v(res) v(xafe.xc.ref_hold) v(xafe.xc.comp_clk_i) v(trig) v(lk) v(ensf) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5)
.endc
.end
